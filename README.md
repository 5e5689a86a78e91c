# Maitrim

Maitrim is a 10-bit, 50 MS/s current-steering DAC for a mixed-signal microcontroller on IHP SG13G2. Its LSB is
1 uA and it gives 1.023 mA at code 1023 into on-chip rppd loads of 250 ohm a side. The five MSBs steer a ring of
32 cascoded sg13_hv units of 32 uA under randomized thermometer coding (RTC), and the five LSBs steer binary
cells of 16 to 1 uA. A cascode NMOS mirror from a 32 uA reference sets every current and trims full scale by
5 bits. Each of the 37 switch pairs is driven by its own latch driver, which samples at CLK falling, shifts the
level from 1.2 V to the analog supply and makes the gates cross high. The RTC encoder is SystemVerilog.

```
             CODE[9:0] RTC_EN TEST_EN TEST_SEL[4:0]
                  |
        +---------v---------+  unit_on[31:0]   +----------------+   GP/GN   +------------------+
 CLK -->|   RTC encoder     |----------------->| 37 latch       |---------->| cell array       |--> OUTP
RST_N ->|  (1.2 V logic)    |  bin_on[4:0]     | drivers        |           | 37 switch pairs  |--> OUTN
        +-------------------+                  | (1.2 V -> AVDD)|           | 32 units, binary |
                                               +----------------+           +--------^---------+
 IREF --> bias mirror (5-bit trim, TRIM[4:0]) --- VBN, VCASN -------------------------+
                                                          RTOPP/RTOPN -- 250 ohm rppd -- OUTP/OUTN
```

The blocks, one SPICE subcircuit a file, are in `spice/`:

| Block | File | Notes |
|---|---|---|
| Bias mirror | `spice/bias_mirror.sp` | Cascoded diode of 112 - k fingers at trim code k, replica cascode bias, static trim level shifters. See `doc/bias_and_array.rst`. |
| Source array | `spice/source_array.sp` | 32 units of four 8 uA parts, binary sources, dummies. |
| Switch pair | `spice/switch_pair.sp` | sg13_hv NMOS pair on the cascode drain. |
| Latch driver | `spice/latch_driver.sp` | Master-slave latch cleared by RST_N, level shifter, high-crossing gate drivers. See `doc/latch_driver.rst`. |
| Load resistors | `spice/load_resistors.sp` | Two rppd resistors of 250 ohm, tops on RTOPP and RTOPN. |
| Cell array | `spice/cell_array.sp` | Parent: sources, 37 switch pairs, estimated wire loads. |
| DAC top | `spice/maitrim_dac.sp` | Parent: bias, cell array, 37 latch drivers, clock and reset buffers, loads. |
| RTC encoder | `rtl/rtc_encoder.sv` | Input register, pointer with a randomization period of 4, 16-bit LFSR, test mode, output register. |

The two parents are written by `scripts/parents.py`. The gm/ID and delay tables that the sizes come from are in
`sizing/tables/`, written by `make gmid-tables` and `make delay-tables`.

## Pins

| Pin | Function |
|---|---|
| AVDD, AVSS | Analog supply, 3.0 to 3.6 V |
| DVDD, DVSS | Logic supply, 1.2 V +-10% |
| IREF | Reference current, 32 uA into the pin |
| CLK | Sample clock, 50 MHz. CODE is captured at CLK rising, and the output moves at the CLK falling edge 2.5 periods later. |
| RST_N | Active-low reset. Clears the encoder and, asynchronously, every latch driver, so that every cell steers to OUTN. |
| CODE[9:0] | Input code |
| RTC_EN | High for randomized thermometer coding, low for plain thermometer coding |
| TEST_EN, TEST_SEL[4:0] | Test mode: unit TEST_SEL alone on OUTP, binary cells on OUTN |
| TRIM[4:0] | Static full-scale trim code, 16 is nominal |
| OUTP, OUTN | Outputs. OUTP carries code x 1 uA, OUTN carries 1055 uA less that. |
| RTOPP, RTOPN | Tops of the two load resistors, tied to AVDD by the integration |

## Results

Every figure below comes from the run of `.ci/run` on a clean clone (`signoff run signoff/maitrim.toml`, one
ngspice thread a run) and is measured on schematic transistors, with junction areas and estimated wire loads.
No row has been judged on an extracted layout or on the model yet. Rows marked pending are listed, with their
reasons, in `signoff/pending`.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| function_typical (error_lsb) | at most 2 LSB | 0.76 | | | schematic, function bench |
| function_corners (fit_error_lsb) | at most 2 LSB | 0.013 | pending | 0.011 | schematic, function bench |
| fs_trimmed (fs_trimmed_error_pct) | -1 to 1 % | 0.065 | pending | pending | schematic, trim bench |
| trim_reach_low (correctable_low_pct) | at most -15 % | -16.46 | pending | pending | schematic, trim bench |
| trim_reach_high (correctable_high_pct) | at least 15 % | 17.82 | pending | pending | schematic, trim bench |
| fs_untrimmed (stretch) | -5 to 5 % | 0.065 | pending | pending | schematic, trim bench |
| test_unit (unit_lsb, all 32 units) | 30.4 to 33.6 LSB | 32.02 to 32.02 | pending | pending | schematic, testmode bench |
| settling (settle_ns) | at most 15 ns | 2.63 | time-out | 2.58 | schematic, step bench |
| power (total_mw) | at most 12 mW | 3.96 | | | schematic with the synthesised encoder, power bench |
| dnl, inl, sfdr, rtc_gain, model_agreement | | pending | | | model, not built yet |
| encoder_failures, encoder_checks, encoder_reset | 0, at least 1000, 0 | 0, 4326, 0 | | | Icarus, encoder bench |
| flow_violations, flow_setup, flow_hold | | pending | | | OpenROAD flow, not built yet |
| driver_delay (own row) | at most 1.5 ns | 0.61 | 0.86 | 0.52 | schematic, driver bench |
| driver_crossing (own row) | at least 80 % | 94.9 | 93.7 | 95.9 | schematic, driver bench |

Other figures of the same run: the step bench gives settle_full_ns of 3.23 (tt) and 3.00 (fast) and s_min_v of
2.14 V (tt) and 2.49 V (fast), against at least 0.9 V at slow; the trim search measures a load of 250.16 ohm
at tt and picks trim code 16; the function bench reads 4.4e-7 uA (tt) and 3.3e-6 uA (fast) on OUTP with RST_N held low; the power
bench gives 3.76 mW from AVDD and 0.20 mW from DVDD. The planted encoder fault
(`tests/faults/pointer_period_3.patch`) turns encoder_failures from 0 to 2097 in a copy of the tree.

In that run the slow corner of the function bench was stopped at its limit of 90 minutes, the trim and testmode
benches at slow at theirs, and the step bench at slow at its limit of 30 minutes, which is now 60 minutes. No
figure of the slow corner is known yet, and none is claimed here.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 or later with XSPICE d_cosim,
Icarus Verilog, Yosys and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at
every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Install the Python package and its test tools once:

    make setup

Run the main job, the whole DAC on transistors at typical with the encoder in Icarus, which prints the figures
of the function bench and writes `doc/plots/function_tt.png`:

    make function

Run the tests:

    make test

`.ci/run` does all of this from a clean clone: it installs what it needs, builds the d_cosim image and the
synthesised encoder, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs
`make test`.

While you work on one bench, run it at one corner:

    signoff sim signoff/maitrim.toml step --corner tt

## Benches

Plain ngspice decks are in `benches/`, the readers that turn their records into figures in `maitrim/post.py`,
and the command benches in `maitrim/testmode.py` and `maitrim/power.py`. `doc/bench_notes.rst` describes the
shared harness, the timing of a reading and the failures met.

| Bench | What it runs | Wall time of one run (one thread, eight runs side by side) |
|---|---|---|
| function | 64 cycles of a ramp and 64 of a full-scale sine, RTC on, trim code 16, the encoder in Icarus | 60 to 63 min at tt and fast, over 80 min at slow |
| step | 511 to 512 and back twice, then 0 to 1023 and back twice, RTC off | about 10 min at tt, over 30 min at slow |
| trim | load measured with 1 mA during reset, code 1023, trim code stepped 0 to 31 every 1.5 us | about 11 min at tt, over 30 min at slow |
| testmode | the trim search, then each unit alone in test mode | about 41 min at tt, over 60 min at slow |
| power | the full DAC with the synthesised encoder on transistors, 4 cycles of the sine | about 11 min at tt |
| driver | one latch driver on its switch pair with the loads | about 2 min |
| bias | the bias mirror and source array, every trim code | about 2 min |
| encoder | cocotb on Icarus against maitrim/rtc.py, and the reset test | about 1 min |

These are far over the plan's CPU budget. Most of the time goes into the clock edges, where ngspice takes steps of
about 10 ps for all 2,100 PSP devices, since it sets trtol to 1 whenever XSPICE devices are present.

## What is not done

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints. The Python model
and its rows (linearity, spectrum, agreement), the encoder's OpenROAD flow, the drawn and extracted cell array,
the datasheet and three of the four planted faults come later. No package has been substituted.
