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

Every figure below comes from the run of `.ci/run` on a clean clone of commit 41789bf on 24 December 2026
(`signoff run` on each configuration, one ngspice thread a run, the three configurations side by side on one,
two and seven cores), which exited 0 in 2875 s (47.9 minutes, over the 45 that the return-to-zero mode allows, `signoff/pending`, ci-time) on 8 cores with signoff/cell_array.toml,
signoff/dynamic.toml and signoff/maitrim.toml each at SIGNOFF PASS and every planted fault caught. The cell
array is its drawn layout, extracted by Magic with capacitance, in every full-DAC bench and in every block deck
of the model. The bias mirror, latch drivers, the RTZ driver, load resistors and kit buffers are schematic
transistors with junction areas and estimated wire loads. The mid trim code 16 was chosen at every corner. The
datasheet gives the same figures for the chip's users. Rows marked as own are the project's, not the
specification's.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| function_typical (error_lsb) | at most 2 LSB | 0.306 |  |  | extracted array, function bench |
| function_corners (fit_error_lsb) | at most 2 LSB | 0.091 | 0.092 | 0.100 | extracted array, function bench |
| fs_trimmed (fs_trimmed_error_pct) | -1 to 1 % | 0.029 | 0.156 | -0.112 | extracted array, trim bench |
| trim_reach_low (correctable_low_pct) | at most -15 % | -16.46 | -16.33 | -16.60 | extracted array, trim bench |
| trim_reach_high (correctable_high_pct) | at least 15 % | 17.83 | 17.83 | 17.83 | extracted array, trim bench |
| fs_untrimmed (stretch) | -5 to 5 % | 0.029 | 0.156 | -0.112 | extracted array, trim bench |
| test_unit (unit_lsb, all 32 units, highest) | 30.4 to 33.6 LSB | 32.03 | 32.07 | 31.99 | extracted array, testmode bench |
| settling (settle_ns) | at most 15 ns | 4.15 | 4.86 | 3.88 | extracted array, step bench |
| power (total_mw) | at most 12 mW | 3.97 |  |  | extracted array with the synthesised encoder, power bench |
| dnl (dnl_lsb, worst of 20 samples) | at most 0.7 LSB | 0.288 |  |  | model from the extracted array's cell currents, linearity bench |
| inl (inl_lsb, worst of 20 samples) | at most 1.0 LSB | 0.332 |  |  | model from the extracted array's cell currents, linearity bench |
| sfdr (sfdr_db, worst of 20 samples) | at least 60 dB | 71.9 |  |  | model from extracted block runs, spectrum bench |
| rtc_gain (stretch, worst of 20 samples) | at least 10 dB | -7.02 |  |  | model from extracted block runs, spectrum bench |
| model_agreement (fs_error_pct) | at most 1 % | 0.0002 | 0.0004 | 0.0000 | model against the extracted DAC, agreement bench |
| dynamic_error_rtc, dynamic_error_thermometer (own rows, error_rms_lsb) | at most 0.5 LSB | 0.210, 0.110 | | | model against the extracted DAC, dynamic benches (signoff/dynamic.toml) |
| dynamic_sfdr_gap_rtc, dynamic_sfdr_gap_thermometer (own rows, sfdr_gap_db) | -3 to 3 dB | +1.70, -0.13 | | | model against the extracted DAC, dynamic benches |
| dynamic_hd3_gap_rtc, dynamic_hd3_gap_thermometer (own rows, hd3_gap_db) | -3 to 3 dB | -1.70, -0.21 | | | model against the extracted DAC, dynamic benches |
| encoder_failures, encoder_checks, encoder_reset | 0, at least 1000, 0 | 0, 4879, 0 | | | Icarus, encoder bench |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 8.027, 0.105 | | | OpenROAD flow, worst of the slow and fast Liberty corners |
| output_peak (own row, peak_mv, both modes) | at most 50 mV | 16.8 | 14.0 | 18.8 | extracted array, step bench |
| settling_full (own row, NRZ full scale) | at most 10 ns | 6.19 | 6.63 | 6.33 | extracted array, step bench |
| rtz_function (own row, rtz_error_lsb) | at most 2 LSB | 0.763 |  |  | extracted array, function bench after RTZ_EN rises |
| rtz_function_fit (own row) | at most 2 LSB | 0.499 | 0.479 | 0.503 | extracted array, function bench |
| rtz_settling (own row, rtz_settle_ns) | at most 5 ns | 4.90 | 4.24 | 4.06 | extracted array, step bench after RTZ_EN rises |
| rtz_margin (own row, rtz_margin_ns) | at least 0.2 ns | 0.94 | 1.24 | 0.80 | extracted array, step bench |
| rtz_power (own row, rtz_total_mw) | at most 7 mW | 4.56 |  |  | extracted array with the synthesised encoder, power bench |
| rtz_sfdr (own row, worst of 20 samples) | at least 60 dB | 76.7 |  |  | model from extracted block runs, RTZ cell step, spectrum bench |
| rtz_rtc_gain (own stretch row, worst of 20) | at least 10 dB | -0.05 |  |  | model, spectrum bench |
| driver_delay (own row) | at most 1.5 ns | 0.59 | 0.83 | 0.50 | schematic, driver bench |
| driver_crossing (own row) | at least 80 % | 96.9 | 96.2 | 97.4 | schematic, driver bench |
| unit_current (signoff/cell_array.toml, highest) | 30.4 to 33.6 uA | 32.01 | 32.05 | 31.96 | extracted array alone, array bench |

Other figures of the same run: the step bench gives s_min_v of 1.92, 1.57 and 2.27 V (tt, slow, fast) in both
modes, against at least 0.9 V, ISO falls in 0.10, 0.12 and 0.10 ns and rises in 1.58, 1.95 and 1.42 ns (10% to
90%), and the outputs rise 4.2, 3.2 and 5.0 mV above AVDD in NRZ mode, against 110, 90 and 128 mV before the
isolation devices. The function bench's isolation tail (tail_ua, both outputs together at the reading point of
the worst NRZ period) is 0.161, 0.148 and 0.179 uA, and against the ideal code, which only the typical row
judges, it reads 1.63 and 1.24 LSB at slow and fast in NRZ mode and 1.16 and 1.17 LSB in RTZ mode. The power
bench gives 3.75 mW from AVDD and 0.22 mW from DVDD in NRZ mode, and 4.32 and 0.24 mW in RTZ mode. The trim
bench measures loads of 250.2, 272.1 and 228.9 ohm and chooses code 16 after two readings at every corner.
Over the 20 samples the unit sigma is 0.162 to 0.242 %, the SFDR is 71.9 to 79.0 dB with RTC on and 71.4 to
82.1 dB with plain thermometer coding, and in RTZ mode 76.7 to 82.4 and 68.9 to 81.7 dB. The binary cells'
data-phase charge in RTZ mode (rtz_binary_error_lsb) is 0.10 to 0.30 LSB over the samples, against the 0.1 LSB
that the design review asks. The noise estimate is 77.4 to 77.7 nA rms from .noise (an SNR of 79.4 dB). On the
dynamic benches' record the transistors read an SFDR of 72.0 dB with RTC on and 74.3 dB without, the model
73.7 and 74.2 dB. The agreement bench's other codes agree within 0.077 LSB (tt), 0.072 (slow) and 0.083 (fast).
The cell array ends SIGNOFF PASS with no DRC error, an LVS match and 590 extracted devices. The routed encoder
holds 661 cells. Each planted fault was caught: the trim segment fault (trim_reach_high), the binary slot fault
(dnl), the LFSR period fault (encoder_failures), the undelayed latch clock (rtz_margin) and the layout's
misrouted drain (LVS).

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

| Bench | What it runs | Minutes of one run in the clean-clone run of 41789bf: ngspice's own CPU count where the bench prints it, else the time between the first and last file of its run folder, which includes waits for a core (one ngspice thread a run, ten to twelve runs on eight cores) |
|---|---|---|
| function | 64 cycles of a ramp and 64 of a full-scale sine, RTC on, then 8 of a ramp and 8 of a sine in RTZ mode, trim code 16, the encoder in Icarus | 20.2 to 21.8 a corner (folder) |
| step | 511 to 512 and back, then 0 to 1023 and back, RTC off, then five data phases in RTZ mode | 5.2 to 10.0 a corner (folder) |
| trim | static deck: the load and code 1023 at each trim code as two DC sweeps | 1.3 to 1.4 a corner (folder) |
| testmode | the trim deck and the tester's procedure, then each unit alone in test mode | 5.8 to 6.5 a corner (folder) |
| power | the full DAC with the synthesised encoder on transistors, 4 cycles of the sine in NRZ and then in RTZ mode | 25.3 at tt (ngspice) |
| linearity | the mismatch and output curve decks, then the model's DNL and INL | 0.20 to 0.36 a sample (ngspice), 20 samples at tt |
| spectrum | the mismatch, output curve, cell step (NRZ and RTZ mode) and noise decks, then the model's tone with RTC on and off in both modes | 5.0 to 6.1 a sample (ngspice), 20 samples at tt |
| agreement | the mismatch and output curve decks, then the whole DAC at code 1023 and four other codes | 1.6 to 2.8 a corner (folder) |
| dynamic_rtc, dynamic_thermometer | signoff/dynamic.toml: the model's block decks, then the whole DAC on a coherent sine, one bench each with RTC on and off | 20.5 each at tt (the bench's own count) |
| dynamic_rtz_rtc, dynamic_rtz_thermometer | dynamic/rtz.toml, outside CI (`make dynamic-rtz`): the same in RTZ mode | about 30 each (`doc/model.rst`) |
| flow | the encoder through the kit's OpenROAD flow, then OpenSTA at the slow and fast Liberty corners | 2.4, once (folder) |
| driver | one latch driver on its switch pair with the loads | 0.3 a corner |
| bias | the bias mirror and source array, every trim code (no row, so outside `signoff run`) | about 1 |
| encoder | cocotb on Icarus against maitrim/rtc.py, and the reset test | under 1 |
| array | signoff/cell_array.toml on one core: each unit alone on the extracted array, with DRC, LVS and the planted fault | the configuration took about 20 minutes of the run |

The two DAC configurations take their leaf blocks, drawn core and simulator options from one file,
`signoff/common/dac.toml`. In that run the DAC's spec phase took 2345 s and its four planted faults 504 s side
by side, and the tests ran beside the sign-off. The power bench's folder time was 27.7 minutes with its
ngspice at 25.3 minutes of CPU, so it ran nearly alone on its core.

## What is not done

Everything that is not met is listed in `signoff/pending`, which CI prints. The stretch rows rtc_gain and
rtz_rtc_gain are missed (`doc/model.rst`, RTC gain). The dynamic benches in RTZ mode run outside CI, and their
first run missed its rows (`doc/model.rst`). Since the return-to-zero devices and the delayed latch clock, the
function, step and spectrum benches take more CPU than the plan's budgets (bench-budgets in `signoff/pending`).
The model still carries a small group term (`doc/model.rst`). The routed encoder holds more cells than the
plan's budget, because of the buffers that the flow adds. The noise estimate leaves out the reference's noise.
The driver row and Maitrim-12 are not built. No package has been substituted.
