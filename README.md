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

RESULTS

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

BENCHES

## What is not done

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints. The Python model
and its rows (linearity, spectrum, agreement), the encoder's OpenROAD flow, the drawn and extracted cell array,
the datasheet and three of the four planted faults come later.
