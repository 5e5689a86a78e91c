# Maitrim

Maitrim is a 10-bit, 50 MS/s current-steering DAC for a mixed-signal microcontroller on IHP SG13G2. Its LSB is
1 uA and it gives 1.023 mA at code 1023 into on-chip rppd loads of 250 ohm a side. The five MSBs steer a ring of
32 cascoded sg13_hv units of 32 uA under randomized thermometer coding (RTC), and the five LSBs steer binary
cells of 16 to 1 uA. A cascode NMOS mirror from a 32 uA reference sets every current and trims full scale by
5 bits. Each of the 37 switch pairs is driven by its own latch driver, which samples at CLK falling, shifts the
level from 1.2 V to the analog supply and makes the gates cross high. The RTC encoder is SystemVerilog.

```
             CODE[9:0] RTC_EN RTZ_EN TEST_EN TEST_SEL[4:0]
                  |
        +---------v---------+  unit_on[31:0]   +----------------+   GP/GN   +------------------+
 CLK -->|   RTC encoder     |----------------->| 37 latch       |---------->| cell array       |--> OUTP
RST_N ->|  (1.2 V logic)    |  bin_on[4:0]     | drivers        |           | 37 switch pairs, |--> OUTN
        +-------------------+                  | (1.2 V -> AVDD)|  ISO, RZ  | each with two    |
                  |  rtz_on                    | RTZ driver     |---------->| isolation and    |
                  +--------------------------->|                |           | two RTZ devices  |
                                               +----------------+           +--------^---------+
 IREF --> bias mirror (5-bit trim, TRIM[4:0]) --- VBN, VCASN -------------------------+
                                                          RTOPP/RTOPN -- 250 ohm rppd -- OUTP/OUTN
```

The blocks, one SPICE subcircuit a file, are in `spice/`:

| Block | File | Notes |
|---|---|---|
| Bias mirror | `spice/bias_mirror.sp` | Cascoded diode of 112 - k 24ths of a part at trim code k, replica cascode bias, static trim level shifters. See `doc/bias_and_array.rst`. |
| Source array | `spice/source_array.sp` | 32 units of four 8 uA parts, each part one wide finger, and the binary sources. |
| Switch pair | `spice/switch_pair.sp` | sg13_hv NMOS pair on the cascode drain, an isolation device between each switch and its output (gate ISO) and an RTZ device from AVDD to each switch drain (gate RZ). The binary pairs are scaled with their current. See `doc/rtz_mode.rst`. |
| RTZ driver | `spice/rtz_driver.sp` | Latch of rtz_on, NOR with CLK, level shifter, a fast pull-down and a weak pull-up on ISO, and RZ driven from ISO's level. See `doc/rtz_mode.rst`. |
| Latch driver | `spice/latch_driver.sp` | Master-slave latch cleared by RST_N, level shifter, high-crossing gate drivers. See `doc/latch_driver.rst`. |
| Load resistors | `spice/load_resistors.sp` | Two rppd resistors of 250 ohm, tops on RTOPP and RTOPN. |
| Cell array | `spice/cell_array.sp` | The drawn core: the source array and 37 switch pairs. Drawn by `layout/cell_array.py`, see `doc/layout.rst`. |
| DAC top | `spice/maitrim_dac.sp` | Parent: bias, cell array, 37 latch drivers, the RTZ driver, clock and reset buffers with three delay cells in the latch drivers' clock, loads. |
| RTC encoder | `rtl/rtc_encoder.sv` | Input register, pointer with a randomization period of 4, 16-bit LFSR, test mode, output register, and rtz_en through both registers beside the code. |

The cell array's schematic and the DAC top are written by `scripts/parents.py`. The gm/ID, delay and finger
width tables that the sizes come from are in `sizing/tables/`, written by `make gmid-tables`, `make delay-tables`
and `make width-table`. The tester's trim procedure is `maitrim/trim.py`.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.md` | The user's datasheet: pins, operating conditions, timing, every row with its figure at each corner, plots, the tester's trim procedure, test mode, power and noise |
| `doc/model.rst` | The behavioural model, its block decks, the spectrum, agreement and dynamic benches, and the RTC gain |
| `doc/switching_trace.rst` | The trace of the full DAC's switching error to the binary cells' switches, and its fix |
| `doc/flow.rst` | The encoder's OpenROAD flow and its constraints |
| `doc/rtz_mode.rst` | The return-to-zero mode: the switch pair's isolation and RTZ devices, the RTZ driver, its timing and the first cuts that missed |
| `doc/design_review.rst` | Faults found in the plan, the first cut, the model and the flow, with their fixes |
| `doc/bench_notes.rst` | The DAC benches' harness, simulator settings and the failures met |

## Pins

| Pin | Function |
|---|---|
| AVDD, AVSS | Analog supply, 3.0 to 3.6 V |
| DVDD, DVSS | Logic supply, 1.2 V +-10% |
| IREF | Reference current, 32 uA into the pin |
| CLK | Sample clock, 50 MHz. CODE is captured at CLK rising, and in NRZ mode the output moves at the CLK falling edge 1.5 periods later. |
| RST_N | Active-low reset. Clears the encoder and, asynchronously, every latch driver, so that every cell steers to OUTN. |
| CODE[9:0] | Input code |
| RTC_EN | High for randomized thermometer coding, low for plain thermometer coding |
| RTZ_EN | High for return-to-zero mode: the outputs carry the code while CLK is high and no current while it is low, and the data phase starts 2 periods after the capture edge |
| TEST_EN, TEST_SEL[4:0] | Test mode: unit TEST_SEL alone on OUTP, binary cells on OUTN |
| TRIM[4:0] | Static full-scale trim code, 16 is nominal |
| OUTP, OUTN | Outputs. OUTP carries code x 1 uA, OUTN carries 1055 uA less that. |
| RTOPP, RTOPN | Tops of the two load resistors, tied to AVDD by the integration |

## Results

Every figure below comes from the run of `.ci/run` on a clean clone on 23 December 2026 of commit 3f94d32
(`signoff run` on each configuration, one ngspice thread a run, the three configurations side by side on one,
two and seven cores), which exited 0 in 1294 s (21.6 minutes) on 8 cores with signoff/cell_array.toml,
signoff/dynamic.toml and signoff/maitrim.toml each at SIGNOFF PASS and every planted fault caught. A second
clean-clone run, of commit b94d3f8 (which changes only documents, the plots and the step plot's windows), gave
the same verdicts and figures and exited 0 in 1574 s (26.2 minutes), its DAC spec phase taking 1319 s against
1096 s on the same machine, so the run time varies by about a fifth from run to run. The cell
array is its drawn layout, extracted by Magic with capacitance, in every full-DAC bench and in every block deck
of the model. The bias mirror, latch drivers, load resistors and kit buffers are schematic transistors with
junction areas and estimated wire loads. The mid trim code 16 was chosen at every corner. The datasheet
(`doc/datasheet.md`) is filled from the same run. What stays unmet is listed, with its reason, in
`signoff/pending`.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| function_typical (error_lsb) | at most 2 LSB | 0.428 | | | extracted array, function bench |
| function_corners (fit_error_lsb) | at most 2 LSB | 0.087 | 0.073 | 0.062 | extracted array, function bench |
| fs_trimmed (fs_trimmed_error_pct) | -1 to 1 % | 0.031 | 0.158 | -0.108 | extracted array, trim bench |
| trim_reach_low (correctable_low_pct) | at most -15 % | -16.46 | -16.33 | -16.60 | extracted array, trim bench |
| trim_reach_high (correctable_high_pct) | at least 15 % | 17.83 | 17.83 | 17.83 | extracted array, trim bench |
| fs_untrimmed (stretch) | -5 to 5 % | 0.031 | 0.158 | -0.108 | extracted array, trim bench |
| test_unit (unit_lsb, all 32 units) | 30.4 to 33.6 LSB | 32.01 | 32.05 | 31.96 | extracted array, testmode bench |
| settling (settle_ns) | at most 15 ns | 2.38 | 2.73 | 2.20 | extracted array, step bench |
| power (total_mw) | at most 12 mW | 3.98 | | | extracted array with the synthesised encoder, power bench |
| dnl (dnl_lsb, worst of 20 samples) | at most 0.7 LSB | 0.274 | | | model from the extracted array's cell currents, linearity bench |
| inl (inl_lsb, worst of 20 samples) | at most 1.0 LSB | 0.433 | | | model from the extracted array's cell currents, linearity bench |
| sfdr (sfdr_db, worst of 20 samples) | at least 60 dB | 72.7 | | | model from extracted block runs, spectrum bench |
| rtc_gain (stretch, worst of 20 samples) | at least 10 dB | -5.60, missed | | | model from extracted block runs, spectrum bench |
| model_agreement (fs_error_pct) | at most 1 % | 0.0092 | 0.0004 | 0.0002 | model against the extracted DAC, agreement bench |
| encoder_failures, encoder_checks, encoder_reset | 0, at least 1000, 0 | 0, 4326, 0 | | | Icarus, encoder bench |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 7.923, 0.101 | | | OpenROAD flow, worst of the slow and fast Liberty corners |
| driver_delay (own row) | at most 1.5 ns | 0.61 | 0.86 | 0.52 | schematic, driver bench |
| driver_crossing (own row) | at least 80 % | 94.9 | 93.7 | 95.9 | schematic, driver bench |
| dynamic_error_rtc, dynamic_error_thermometer (own rows, error_rms_lsb) | at most 0.5 LSB | 0.232, 0.223 | | | model against the extracted DAC, dynamic benches (signoff/dynamic.toml) |
| dynamic_sfdr_gap_rtc, dynamic_sfdr_gap_thermometer (own rows, sfdr_gap_db) | -3 to 3 dB | +0.58, +0.41 | | | model against the extracted DAC, dynamic benches |
| dynamic_hd3_gap_rtc, dynamic_hd3_gap_thermometer (own rows, hd3_gap_db) | -3 to 3 dB | +1.55, +0.88 | | | model against the extracted DAC, dynamic benches |
| unit_current (signoff/cell_array.toml) | 30.4 to 33.6 uA | 32.01 | 32.05 | 31.96 | extracted array alone, array bench |

Other figures of the same run: the step bench gives settle_full_ns of 3.28, 3.66 and 3.20, s_min_v of 2.17,
1.82 and 2.52 V (tt, slow, fast), against at least 0.9 V at slow, and a peak of the outputs above AVDD
(peak_mv) of 110, 90 and 128 mV. The trim bench measures loads of 250.2, 272.1 and 228.9 ohm and chooses code
16 after two readings at every corner. Against the ideal code, which only the typical row judges, the function
bench reads 1.65 LSB at slow and 1.21 LSB at fast. The power bench gives 3.76 mW from AVDD and 0.21 mW from
DVDD. Over the 20 samples the unit sigma is 0.141 to 0.226 %, against a Pelgrom estimate of 0.193 %. The cell
array ends SIGNOFF PASS with no DRC error, an LVS match and 514 extracted transistors, and the capacitance
between its S nets is 15.3 fF (`doc/layout.rst`). The spectrum bench gives an SFDR of 72.7 to 81.9 dB with RTC
on and 67.9 to 81.7 dB with plain thermometer coding over the 20 samples, and a noise estimate of 77.4 to 77.8
nA rms from .noise (an SNR of 79.4 dB). Every cell step run, the 20 of the spectrum bench and the two of the
dynamic benches, solved under KLU. On the dynamic benches' record the transistors read an SFDR of 73.7 dB with
RTC on and 73.7 dB without, the model 74.3 and 74.2 dB, and the third harmonic of the transistors less the
model is -79.3 and -80.9 dBc. The agreement bench's other codes agree within 0.083 LSB (tt), 0.049 (slow) and
0.036 (fast). The routed encoder holds 661 cells. Each planted fault was caught: the trim segment fault (trim_reach_high),
the binary slot fault (dnl), the LFSR period fault (encoder_failures) and the layout's misrouted drain (LVS).

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 or later with XSPICE d_cosim,
Icarus Verilog, Yosys, KLayout with the kit's Python (`$PYTHON_EXE`), Magic, Netgen and the `signoff` command.
`signoff` is the project's sign-off tool: it runs the benches at every corner, checks the drawn array's DRC and
LVS, and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job, the whole DAC on transistors at typical with the encoder in Icarus, which prints the figures
of the function bench and writes `doc/plots/function_tt.png`:

    make function

Run the tests:

    make test

Both make the Python environment in `build/venv` on first use, so no other set-up is needed. `.ci/run` does all
of this from a clean clone: it installs what it needs, builds the d_cosim image, the synthesised encoder and the
layout, runs `signoff run` on every configuration in `signoff/` with `make test` beside them, and prints
`signoff/pending`.

While you work on one bench, run it at one corner:

    signoff sim signoff/maitrim.toml step --corner tt

After a whole `signoff run signoff/maitrim.toml`, `make plots` writes the datasheet's plots into `doc/plots` from
its run folders. `make flow` runs the encoder through the kit's OpenROAD flow into `build/flow`, and
`make -s flow-bench` runs it again and prints the figures that the flow bench judges. You need OpenROAD and
OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) for both.

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI
(`doc/crossings.rst`).

`make rc-check` extracts the drawn array with wire resistance and compares its current at code 1023 with the
capacitance-only extraction at tt, slow and fast, outside CI (`doc/layout.rst`, AVSS return).

## Benches

Plain ngspice decks are in `benches/`, the readers that turn their records into figures in `maitrim/post.py`,
and the command benches in `maitrim/testmode.py`, `maitrim/power.py`, `maitrim/linearity.py`,
`maitrim/spectrum.py`, `maitrim/agreement.py`, `maitrim/dynamic.py` and `flow/run.py`. The model and its block decks are described in
`doc/model.rst`.
`doc/bench_notes.rst` describes the shared harness, the simulator settings, the timing of a reading and the
failures met. Every full-DAC bench and the linearity bench simulate the extracted cell array.

| Bench | What it runs | CPU minutes of one run in the clean-clone run of 3f94d32, read as its wall time (one ngspice thread a run; ten runs shared eight cores for the first 8 minutes and nine until minute 13, which adds up to a fifth) |
|---|---|---|
| function | 64 cycles of a ramp and 64 of a full-scale sine, RTC on, trim code 16, the encoder in Icarus | 10.8 to 11.7 a corner |
| step | 511 to 512 and back, then 0 to 1023 and back, RTC off | 1.9 to 2.4 a corner |
| trim | static deck: the load and code 1023 at each trim code as two DC sweeps | 1.5 to 1.7 a corner |
| testmode | the trim deck and the tester's procedure, then each unit alone in test mode | 4.2 to 4.5 a corner |
| power | the full DAC with the synthesised encoder on transistors, 4 cycles of the sine | 4.2 at tt |
| linearity | the mismatch and output curve decks, then the model's DNL and INL | 0.24 to 0.55 a sample, 20 samples at tt |
| spectrum | the mismatch, output curve, cell step (the DAC top) and noise decks, then the model's tone with RTC on and off | 1.7 to 2.4 a sample, 20 samples at tt (1.6 to 2.0 of it in ngspice, by its own count) |
| agreement | the mismatch and output curve decks, then the whole DAC at code 1023 and four other codes | 1.0 to 1.5 a corner |
| dynamic_rtc, dynamic_thermometer | signoff/dynamic.toml: the model's block decks, then the whole DAC on a coherent sine, one bench each with RTC on and off | 13.3 and 13.1 at tt, 11.1 and 11.0 of CPU |
| flow | the encoder through the kit's OpenROAD flow, then OpenSTA at the slow and fast Liberty corners | 2.5, once |
| driver | one latch driver on its switch pair with the loads | 0.3 a corner |
| bias | the bias mirror and source array, every trim code (no row, so outside `signoff run`) | about 1 |
| encoder | cocotb on Icarus against maitrim/rtc.py, and the reset test | under 1 |
| array | signoff/cell_array.toml on one core: each unit alone on the extracted array, with DRC and LVS | 1.6, 7.0 and 1.4 (tt, slow, fast), DRC 1.9 |

The times are read from the file times in each run folder; for a run of one ngspice thread the wall time is
its CPU time, plus its waits on a machine with more runs than cores. The two DAC configurations take their
leaf blocks, drawn core and simulator options from one file, `signoff/common/dac.toml`. In that run the DAC's spec phase took 1096 s and its three
planted faults 169 s side by side, and the tests ran beside the sign-off.

## What is not done

Everything that is not met is listed in `signoff/pending`, which CI prints. The stretch rows rtc_gain and
rtz_rtc_gain are missed (`doc/model.rst`, RTC gain). The dynamic benches in RTZ mode run outside CI, and their
first run missed its rows (`doc/model.rst`). Since the return-to-zero devices and the delayed latch clock, the
function, step and spectrum benches take more CPU than the plan's budgets (bench-budgets in `signoff/pending`).
The model still carries a small group term (`doc/model.rst`). The routed encoder holds more cells than the
plan's budget, because of the buffers that the flow adds. The noise estimate leaves out the reference's noise.
The driver row and Maitrim-12 are not built. No package has been substituted.
