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
| Bias mirror | `spice/bias_mirror.sp` | Cascoded diode of 112 - k 24ths of a part at trim code k, replica cascode bias, static trim level shifters. See `doc/bias_and_array.rst`. |
| Source array | `spice/source_array.sp` | 32 units of four 8 uA parts, each part one wide finger, and the binary sources. |
| Switch pair | `spice/switch_pair.sp` | sg13_hv NMOS pair on the cascode drain. The binary pairs are scaled with their current, so that their gate charge follows the code (`doc/switching_trace.rst`). |
| Latch driver | `spice/latch_driver.sp` | Master-slave latch cleared by RST_N, level shifter, high-crossing gate drivers. See `doc/latch_driver.rst`. |
| Load resistors | `spice/load_resistors.sp` | Two rppd resistors of 250 ohm, tops on RTOPP and RTOPN. |
| Cell array | `spice/cell_array.sp` | The drawn core: the source array and 37 switch pairs. Drawn by `layout/cell_array.py`, see `doc/layout.rst`. |
| DAC top | `spice/maitrim_dac.sp` | Parent: bias, cell array, 37 latch drivers, clock and reset buffers, loads. |
| RTC encoder | `rtl/rtc_encoder.sv` | Input register, pointer with a randomization period of 4, 16-bit LFSR, test mode, output register. |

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
| `doc/design_review.rst` | Faults found in the plan, the first cut, the model and the flow, with their fixes |
| `doc/bench_notes.rst` | The DAC benches' harness, simulator settings and the failures met |

## Pins

| Pin | Function |
|---|---|
| AVDD, AVSS | Analog supply, 3.0 to 3.6 V |
| DVDD, DVSS | Logic supply, 1.2 V +-10% |
| IREF | Reference current, 32 uA into the pin |
| CLK | Sample clock, 50 MHz. CODE is captured at CLK rising, and the output moves at the CLK falling edge 1.5 periods later. |
| RST_N | Active-low reset. Clears the encoder and, asynchronously, every latch driver, so that every cell steers to OUTN. |
| CODE[9:0] | Input code |
| RTC_EN | High for randomized thermometer coding, low for plain thermometer coding |
| TEST_EN, TEST_SEL[4:0] | Test mode: unit TEST_SEL alone on OUTP, binary cells on OUTN |
| TRIM[4:0] | Static full-scale trim code, 16 is nominal |
| OUTP, OUTN | Outputs. OUTP carries code x 1 uA, OUTN carries 1055 uA less that. |
| RTOPP, RTOPN | Tops of the two load resistors, tied to AVDD by the integration |

## Results

Every figure below comes from the run of `.ci/run` on a clean clone on 23 December 2026 (`signoff run` on
each configuration, one ngspice thread a run, the two configurations side by side on two and seven cores) of
commit 8b9be9b, which took 3454 s (57.6 minutes) on 8 cores while other simulations ran on the same machine.
signoff/cell_array.toml ended SIGNOFF PASS. signoff/maitrim.toml met every row and caught every fault, but ended
SIGNOFF FAIL because its pending row for dynamic_hd3_gap, which that run met, had not been removed yet; the
following commits remove that row and change no circuit or bench (the edge finder, period and LSB now come
from one place in the Python code). The cell array is its drawn layout, extracted by Magic with capacitance, in
every full-DAC bench and in every block deck of the model. The bias mirror, latch drivers, load resistors and
kit buffers are schematic transistors with junction areas and estimated wire loads. A second clean-clone run, of commit 18f5764 (the same circuits and benches), exited 0 in 3307 s (55.1 minutes)
with both configurations at SIGNOFF PASS and gave the same figures. The mid trim code 16 was
chosen at every corner. The datasheet (`doc/datasheet.md`) still holds the figures of the earlier run of commit
2d690ab and was not refilled. What stays unmet is listed, with its reason, in `signoff/pending`.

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
| power (total_mw) | at most 12 mW | 3.97 | | | extracted array with the synthesised encoder, power bench |
| dnl (dnl_lsb, worst of 20 samples) | at most 0.7 LSB | 0.274 | | | model from the extracted array's cell currents, linearity bench |
| inl (inl_lsb, worst of 20 samples) | at most 1.0 LSB | 0.433 | | | model from the extracted array's cell currents, linearity bench |
| sfdr (sfdr_db, worst of 20 samples) | at least 60 dB | 72.7 | | | model from extracted block runs, spectrum bench |
| rtc_gain (stretch, worst of 20 samples) | at least 10 dB | -5.60, missed | | | model from extracted block runs, spectrum bench |
| model_agreement (fs_error_pct) | at most 1 % | 0.0002 | 0.0004 | 0.0092 | model against the extracted DAC, agreement bench |
| encoder_failures, encoder_checks, encoder_reset | 0, at least 1000, 0 | 0, 4326, 0 | | | Icarus, encoder bench |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 7.923, 0.101 | | | OpenROAD flow, worst of the slow and fast Liberty corners |
| driver_delay (own row) | at most 1.5 ns | 0.61 | 0.86 | 0.52 | schematic, driver bench |
| driver_crossing (own row) | at least 80 % | 94.9 | 93.7 | 95.9 | schematic, driver bench |
| dynamic_error (own row, error_rms_lsb) | at most 0.5 LSB | 0.232 | | | model against the extracted DAC, dynamic bench |
| dynamic_sfdr_gap (own row, sfdr_gap_db) | -3 to 3 dB | +0.58 | | | model against the extracted DAC, dynamic bench |
| dynamic_hd3_gap (own row, hd3_gap_db) | -3 to 3 dB | +1.55 | | | model against the extracted DAC, dynamic bench |
| unit_current (signoff/cell_array.toml) | 30.4 to 33.6 uA | 32.01 | 32.05 | 31.96 | extracted array alone, array bench |

Other figures of the same run: the step bench gives settle_full_ns of 3.28, 3.66 and 3.20, s_min_v of 2.17,
1.82 and 2.52 V (tt, slow, fast), against at least 0.9 V at slow, and a peak of the outputs above AVDD
(peak_mv) of 110, 90 and 128 mV. The trim bench measures loads of 250.2, 272.1 and 228.9 ohm and chooses code
16 after two readings at every corner. Against the ideal code, which only the typical row judges, the function
bench reads 1.65 LSB at slow and 1.21 LSB at fast. The power bench gives 3.76 mW from AVDD and 0.21 mW from
DVDD. Over the 20 samples the unit sigma is 0.141 to 0.226 %, against a Pelgrom estimate of 0.193 %. The cell
array ends SIGNOFF PASS with no DRC error, an LVS match of 342 devices and 514 extracted transistors, and the
capacitance between its S nets is 15.3 fF (`doc/layout.rst`). The spectrum bench gives an SFDR of 72.7 to 81.9
dB with RTC on and 67.9 to 81.7 dB with plain thermometer coding over the 20 samples, and a noise estimate of
77.4 to 77.8 nA rms from .noise (an SNR of 79.4 dB). Every one of its cell step runs fell back on SPARSE after
KLU failed at the first time step (`doc/bench_notes.rst`). On the dynamic bench's record the transistors read
an SFDR of 73.7 dB with RTC on and 73.7 dB without, the model 74.3 and 74.2 dB, and the third harmonic of the
transistors less the model is -79.3 and -80.9 dBc. The agreement bench's other codes agree within 0.083 LSB.
The routed encoder holds 661 cells. Each planted fault was caught: the trim segment fault (trim_reach_high),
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
layout, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.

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
`maitrim/spectrum.py`, `maitrim/agreement.py` and `flow/run.py`. The model and its block decks are described in
`doc/model.rst`.
`doc/bench_notes.rst` describes the shared harness, the simulator settings, the timing of a reading and the
failures met. Every full-DAC bench and the linearity bench simulate the extracted cell array.

| Bench | What it runs | Minutes of one run in the clean-clone run of 8b9be9b (one ngspice thread a run, about eight side by side) |
|---|---|---|
| function | 64 cycles of a ramp and 64 of a full-scale sine, RTC on, trim code 16, the encoder in Icarus | 13.2 to 14.2 a corner |
| step | 511 to 512 and back, then 0 to 1023 and back, RTC off | 5.2 to 8.4 a corner (1.8 at tt run alone) |
| trim | static deck: the load and code 1023 at each trim code as two DC sweeps | 1.8 a corner |
| testmode | the trim deck and the tester's procedure, then each unit alone in test mode | 5.4 to 6.0 a corner |
| power | the full DAC with the synthesised encoder on transistors, 4 cycles of the sine | 13.9 at tt |
| linearity | the mismatch and output curve decks, then the model's DNL and INL | 0.9 to 1.2 a sample, 20 samples at tt |
| spectrum | the mismatch, output curve, cell step (the DAC top) and noise decks, then the model's tone with RTC on and off | 3.2 to 4.2 a sample, 20 samples at tt, each cell step run twice (KLU, then SPARSE) |
| agreement | the mismatch and output curve decks, then the whole DAC at code 1023 and four other codes | 2.3 to 2.5 a corner |
| dynamic | the model's block decks, then the whole DAC on a coherent sine with RTC on and then off, one ngspice at a time | 10.9 wall at tt, 22 of CPU |
| flow | the encoder through the kit's OpenROAD flow, then OpenSTA at the slow and fast Liberty corners | 2.5, once |
| driver | one latch driver on its switch pair with the loads | 0.4 to 0.5 a corner |
| bias | the bias mirror and source array, every trim code (no row, so outside `signoff run`) | about 1 |
| encoder | cocotb on Icarus against maitrim/rtc.py, and the reset test | under 1 |
| array | signoff/cell_array.toml: each unit alone on the extracted array, with DRC and LVS | 5.4 of spec, 2.1 of DRC, in all |

The times are read from the file times in each run folder; for a run of one ngspice thread the wall time is
its CPU time, less the slowing of a loaded machine.

## What is not done

Everything that is not met is listed in `signoff/pending`, which CI prints. The stretch row rtc_gain is missed
(`doc/model.rst`, RTC gain). Every cell step run falls back on SPARSE after KLU fails at its first time step
(`doc/bench_notes.rst`), and the clean-clone run took 57.6 minutes against the aim of 35, with the step, power
and spectrum benches over their CPU budgets and the dynamic bench started last, since signoff starts benches in
the order of the rows. The model still carries a small step size term, measured on a step of 8 units, whose
cause (the S nets' coupling) is cut in the layout (`doc/model.rst`). The routed encoder holds more cells than
the plan's budget, because of the buffers that the flow adds. The noise estimate leaves out the reference's
noise. The full-DAC benches were not run at the crossings of the ranges. The driver row, the return-to-zero
mode and Maitrim-12 are not built, and the outputs still rise above AVDD at a full-scale step (peak_mv of the
step bench). The datasheet was not refilled from the latest run. No package has been substituted.
