# Maitrim datasheet

Maitrim is a 10-bit, 50 MS/s current-steering DAC for a mixed-signal microcontroller on IHP SG13G2. Its LSB is
1 uA, and it gives 1.023 mA at code 1023 into two on-chip rppd loads of 250 ohm to the analog supply. The five
MSBs steer a ring of 32 cascoded units of 32 uA under randomized thermometer coding (RTC), and the five LSBs steer
binary cells of 16 to 1 uA. A cascode NMOS mirror sets every current from the 32 uA that you feed into IREF, and a
5-bit code on the TRIM pins sets the full scale. A 1.2 V encoder registers the code, and 37 latch drivers shift
its outputs to the analog supply and switch the cells at the falling clock edge.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | Analog supply, 3.0 to 3.6 V |
| DVDD, DVSS | supply | Logic supply, 1.2 V +-10% |
| IREF | input | Reference current, 32 uA into the pin from a source of high impedance |
| CLK | input | Sample clock, 50 MHz |
| RST_N | input | Active-low reset. Clears the encoder and, asynchronously, every latch driver, so that every cell steers to OUTN |
| CODE[9:0] | input | Code, captured at CLK rising |
| RTC_EN | input | High for randomized thermometer coding, low for plain thermometer coding from unit 0 |
| RTZ_EN | input | High for return-to-zero mode, low for normal (NRZ) mode. Captured with the code |
| TEST_EN, TEST_SEL[4:0] | input | Test mode: unit TEST_SEL alone on OUTP |
| TRIM[4:0] | input | Static full-scale trim code, 16 is nominal |
| OUTP | output | Code x 1 uA (1023 uA at code 1023) |
| OUTN | output | 1055 uA less the OUTP current |
| RTOPP, RTOPN | supply | Tops of the two load resistors. Tie them to AVDD |

The logic inputs are 1.2 V CMOS levels. OUTP and OUTN sit on the loads, so their voltages fall from AVDD by 250
ohm times their currents, at most about 0.26 V. An isolation device between each switch and its output keeps
the switches' gate swing off the outputs. The outputs rise above AVDD only briefly, by at most 18.8 mV in
either mode (output_peak below). Each output was simulated with 1 pF to AVSS, and the settling figures below
hold for that load.

## Operating conditions

| Quantity | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| IREF | | 32 | | uA |
| CLK frequency | | 50 | | MHz |
| Load on each output | | 1 | | pF |

Every figure of this datasheet comes from simulation at three corners. tt is typical process at 3.3 V, 1.2 V and
27 C. slow is the ss process with worst-case resistors and capacitors at 3.0 V, 1.08 V and -40 C. fast is the ff
process with best-case resistors and capacitors at 3.6 V, 1.32 V and 105 C.

## Timing

CODE, RTC_EN, RTZ_EN, TEST_EN and TEST_SEL are captured at the rising edge of CLK. The encoder registers its
selection at the next rising edge, and the latch drivers pass it to the switches at the falling edge after that.
Their clock passes three delay cells, so the switches move about 1.4 ns (tt) after that falling edge. In NRZ mode
the output therefore moves at the CLK falling edge 1.5 periods after the edge that captured the code (30 ns at 50
MHz), and settles to within 0.1% of full scale in the time given under settling below.

In RTZ mode every period is split at CLK falling. While CLK is low (the RTZ phase) both outputs carry no current
and return to AVDD, and the switches move. While CLK is high (the data phase) the outputs carry the code. The
data phase of a code starts at the CLK rising edge 2 periods after the edge that captured it, and its output has
settled when ISO has risen and the time rtz_settling below has passed. RTZ_EN goes through the encoder beside the
code, so each period is wholly in one mode and you can change the mode at any clock.

| Parameter | Value | Condition |
|---|---|---|
| Setup time of CODE, RTC_EN, RTZ_EN, TEST_EN, TEST_SEL | 14 ns before CLK rising | met with a setup slack of 8.0 ns or more |
| Hold time of the same inputs | 0.1 ns after CLK rising | met with a hold slack of 0.105 ns or more |
| Latency, NRZ mode | 1.5 periods, capture edge to the output's CLK falling edge | by design |
| Latency, RTZ mode | 2 periods, capture edge to the start of the data phase at CLK rising | by design |
| RST_N | asynchronous, release while CLK is held | the reset tree is bounded to 10 ns |

The setup and hold times are the input delays with which the encoder's layout closed timing at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, in the kit's OpenROAD flow. They count
from the clock as the encoder's registers see it, which lags the CLK pin by the clock tree's latency of about
0.48 ns at the slow corner. The flow itself is described in `doc/flow.rst`.

## Performance

Every figure below comes from one run of `.ci/run` on a clean clone of commit 41789bf on 24 December 2026,
which ran `signoff run` on signoff/maitrim.toml, signoff/dynamic.toml and signoff/cell_array.toml at the three
corners and ended SIGNOFF PASS on each. The column "From" says what was simulated. "Extracted" means the whole
DAC or the block decks on transistors with the cell array as its drawn layout extracted by Magic with
capacitance, and the other blocks as schematic transistors. "Model" means the Python model built from such block
runs at the same corner and sample. Rows with 20 samples give the worst sample, with fixed mismatch seeds at tt.
The limits are the specification's, except where a row says that it is the project's own. All rows are in NRZ
mode unless they say RTZ.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| Full scale at code 1023 after trim, error | -1 to 1 % | 0.029 | 0.156 | -0.112 | extracted, trim bench |
| Untrimmed full-scale error (stretch) | -5 to 5 % | 0.029 | 0.156 | -0.112 | extracted, trim bench |
| Trim range, low end | at most -15 % | -16.46 | -16.33 | -16.60 | extracted, trim bench |
| Trim range, high end | at least 15 % | 17.83 | 17.83 | 17.83 | extracted, trim bench |
| Major-carry settling to 0.1 % | at most 15 ns | 4.15 | 4.86 | 3.88 | extracted, step bench |
| Full-scale settling to 0.1 % (the project's own row) | at most 10 ns | 6.19 | 6.63 | 6.33 | extracted, step bench |
| Peak of OUTP and OUTN above AVDD, both modes (the project's own row) | at most 50 mV | 16.8 | 14.0 | 18.8 | extracted, step bench |
| DNL, RTC off, untrimmed, worst of 20 | at most 0.7 LSB | 0.288 | | | model from extracted cells, linearity bench |
| INL, RTC off, untrimmed, worst of 20 | at most 1.0 LSB | 0.332 | | | model from extracted cells, linearity bench |
| SFDR, full-scale tone, RTC on, worst of 20 | at least 60 dB | 71.9 | | | model, spectrum bench |
| RTC gain over plain thermometer coding, worst of 20 (stretch) | at least 10 dB | -7.02 (missed) | | | model, spectrum bench |
| Test mode, each unit after trim | 30.4 to 33.6 LSB | 32.01 to 32.03 | 32.05 to 32.07 | 31.96 to 31.99 | extracted, testmode bench |
| Total power at 50 MS/s | at most 12 mW | 3.97 | | | extracted, with the synthesised encoder on transistors, power bench |
| Model against transistors, full scale | at most 1 % | 0.0002 | 0.0004 | 0.0000 | model and extracted, agreement bench |
| Model against transistors on a coherent sine, rms of the sample errors, RTC on and off (the project's own rows) | at most 0.5 LSB | 0.210, 0.110 | | | model and extracted, dynamic benches |
| Model less transistors, SFDR of that sine, RTC on and off (the project's own rows) | -3 to 3 dB | +1.70, -0.13 | | | model and extracted, dynamic benches |
| Model less transistors, third harmonic of that sine, RTC on and off (the project's own rows) | -3 to 3 dB | -1.70, -0.21 | | | model and extracted, dynamic benches |
| Ramp and sine, error against the ideal code | at most 2 LSB | 0.31 | | | extracted, function bench |
| Ramp and sine, error against the record's own line | at most 2 LSB | 0.091 | 0.092 | 0.100 | extracted, function bench |
| Encoder bench failures, checks, reset unknowns | 0, at least 1000, 0 | 0, 4879, 0 | | | RTL in Icarus, encoder bench |
| Encoder flow violations | 0 | 0 | | | OpenROAD flow, slow and fast Liberty |
| Encoder setup slack, worst of slow and fast | at least 0 ns | 8.027 | | | OpenROAD flow |
| Encoder hold slack, worst of slow and fast | at least 0 ns | 0.105 | | | OpenROAD flow |
| Latch driver delay (the project's own row) | at most 1.5 ns | 0.59 | 0.83 | 0.50 | schematic, driver bench |
| Switch gate crossing (the project's own row) | at least 80 % | 96.9 | 96.2 | 97.4 | schematic, driver bench |
| Unit current of the drawn array alone | 30.4 to 33.6 uA | 32.01 | 32.05 | 31.96 | extracted, array bench |

Over the 20 samples at tt, the DNL runs from 0.109 to 0.288 LSB, the INL from 0.172 to 0.332 LSB, the SFDR with
RTC on from 71.9 to 79.0 dB, and with plain thermometer coding from 71.4 to 82.1 dB. The unit sigma is 0.162 to
0.242 %. Every row of the specification is met except the stretch row on RTC gain (`doc/model.rst`, RTC gain).
The model's SFDR is held to the whole DAC on transistors by the dynamic benches, a coherent sine of 128 samples
at tt without mismatch, on which the transistors read 72.0 dB with RTC on and 74.3 dB with plain thermometer
coding and the model 73.7 and 74.2 dB (`doc/model.rst`, dynamic bench).

Other figures of the same run:

| Figure | tt | slow | fast | From |
|---|---|---|---|---|
| Lowest cascode drain voltage while switching, both modes, V | 1.92 | 1.57 | 2.27 | extracted, step bench |
| Peak of OUTP and OUTN above AVDD in NRZ mode, mV | 4.2 | 3.2 | 5.0 | extracted, step bench |
| Isolation tail, both outputs at the reading point of the worst NRZ period, uA | 0.161 | 0.148 | 0.179 | extracted, function bench |
| Ramp and sine, error against the ideal code (judged at tt only), LSB | 0.31 | 1.63 | 1.24 | extracted, function bench |
| Load resistance that the tester measures, ohm | 250.2 | 272.1 | 228.9 | extracted, trim bench |
| Trim code chosen, readings taken | 16, 2 | 16, 2 | 16, 2 | extracted, trim bench |
| Model against transistors at codes 512, 511, 341, 682, largest, LSB | 0.077 | 0.072 | 0.083 | agreement bench |

## Return-to-zero mode

Set RTZ_EN high with the codes that you want returned to zero. In RTZ mode both outputs carry no current while
CLK is low, and the code while CLK is high, so each period's charge depends on its own code alone and not on
the step from the code before. The mean output over a period is then a little over half the NRZ value. The
mode travels through the encoder beside the code, so you can change it at any clock, and the trim and test
mode are read with RTZ_EN low.

| Row (the project's own) | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| Data phase against the ideal code, RTC on | at most 2 LSB | 0.76 | | | extracted, function bench after RTZ_EN rises |
| Data phase against its own line | at most 2 LSB | 0.499 | 0.479 | 0.503 | extracted, function bench |
| Data phase settling to 0.1 % after ISO's rise | at most 5 ns | 4.90 | 4.24 | 4.06 | extracted, step bench |
| ISO cut off before the first switch gate moves, and still off after the last has settled | at least 0.2 ns | 0.94 | 1.24 | 0.80 | extracted, step bench |
| Total power at 50 MS/s in RTZ mode | at most 7 mW | 4.56 | | | extracted, power bench |
| SFDR in RTZ mode, RTC on, worst of 20 | at least 60 dB | 76.7 | | | model, spectrum bench |
| RTC gain in RTZ mode, worst of 20 (stretch) | at least 10 dB | -0.05 (missed) | | | model, spectrum bench |

ISO falls in 0.10 ns and rises over 1.58 ns (10% to 90%, tt, step bench). The isolation devices keep the switches'
gate swing off the outputs in both modes. In NRZ mode they add a slow tail: after a switch turns off, its drain
recharges from the output it left, so the function bench reads the outputs' sum at most 0.16 uA (tt) above its
value before the first code at the end of a period, and the full-scale step settles in 6.2 to 6.6 ns.
The model's SFDR in RTZ mode is 76.7 to 82.4 dB over the 20 samples with RTC on, and 68.9 to 81.7 dB with
plain thermometer coding. The model is held to the transistors in RTZ mode only outside CI, where its first run
missed (`doc/model.rst`), so take the RTZ spectrum figures as estimates.

## Plots

The plots are written by `make plots` from the signoff run named above (`maitrim/plot.py`).

Static DNL and INL of the sample with the largest INL, RTC off, before trim:

![DNL and INL](plots/linearity.png)

Averaged spectrum of the model at tt, for the sample with the lowest SFDR with RTC on in NRZ mode, with RTC on and
with plain thermometer coding on the same seed, in NRZ mode (top) and RTZ mode (bottom):

![Spectrum](plots/spectrum.png)

Major-carry and full-scale steps of the whole DAC at tt, extracted array, RTC off:

![Steps](plots/step_tt.png)

The same record after RTZ_EN rises, in RTZ mode, with ISO at the far end of its line:

![Steps in RTZ mode](plots/step_rtz_tt.png)

Full scale at code 1023 against the trim code at the three corners:

![Trim curve](plots/trim.png)

Ramp and sine through the whole DAC at tt, RTC on:

![Function](plots/function_tt.png)

The drawn cell array, with its dummy ring:

![Cell array layout](plots/cell_array_layout.png)

## Trimming full scale

The full scale depends on the process, on IREF and on the loads. The production tester sets it once with the
TRIM pins, and you keep that code in the microcontroller's non-volatile memory and drive it onto TRIM[4:0]. The
full scale at trim code k is nominally 96 / (112 - k) of its value at code 16, which spans 0.857 at code 0 to
1.185 at code 31 in steps of at most 1.23%.

The tester cannot reach the current inside the chip, only the voltage on OUTP, so it first measures the load.
`maitrim/trim.py` carries out the procedure below, and the testmode bench runs it on transistors at every corner.

1. Hold RST_N high and CODE at 0 with RTC_EN low, so that every cell is on OUTN, and set TRIM to 16.
2. Read the OUTP voltage (V_idle).
3. Draw 1 mA from OUTP with the tester's current source and read OUTP again (V_loaded). The load is
   R = (V_idle - V_loaded) / 1 mA. A reading outside 100 to 1000 ohm stops the test.
4. Remove the test current and set CODE to 1023.
5. Read OUTP (V_fs). The full scale is (V_idle - V_fs) / R.
6. From the reading at code 16, predict the code k whose nominal gain 96 / (112 - k) brings the full scale
   nearest 1.023 mA, set TRIM to k and read again.
7. Step the trim code by one towards 1.023 mA and read, for as long as the reading comes nearer to 1.023 mA. Keep
   the code with the reading nearest 1.023 mA.

In simulation the procedure took two readings and chose code 16 at every corner, and the load read 250.2, 272.1
and 228.9 ohm at tt, slow and fast. The trim range covers the errors that the trim bench prints as correctable_low_pct and
correctable_high_pct, which are given in the performance table.

## Test mode

With TEST_EN high, the encoder selects unit TEST_SEL alone on OUTP and puts the other units and the binary cells
on OUTN, whatever CODE holds. TEST_EN and TEST_SEL are captured like CODE, with the same latency. Each unit then
reads 32 uA (32 LSB) on OUTP, and the tester reads it through the load as in the trim procedure. When TEST_EN
falls, the RTC pointer restarts its period, so the next code opens a full period of 4 samples.

## Power

At 50 MS/s with the full-scale tone of the spectrum row, the whole DAC with the synthesised encoder on the kit's
transistor netlists draws 3.97 mW at tt in NRZ mode: 3.75 mW from AVDD and 0.22 mW from DVDD (power bench,
averaged over four clock cycles). In RTZ mode it draws 4.56 mW, 4.32 mW from AVDD and 0.24 mW from DVDD, the
difference being the ISO and RZ lines' swing at every clock. Nearly all of the analog power is the 1.055 mA
that the array steers at every code, with the bias mirror's own 32 uA and the latch drivers' switching. The
routed encoder holds port, clock-tree and hold buffers that the synthesised netlist does not have, so its DVDD
power will be somewhat higher than the figure here.

## Noise

The output noise is an estimate from `.noise` of the circuit held at one code, because ngspice has no periodic
noise analysis. Switching noise, clock jitter and the noise of the reference that you feed into IREF are not in
it. The mirror passes the reference's noise to the output with a gain of about 33 inside the bias bandwidth, so
add your reference's noise to these figures.

| Figure, differential output current at tt | Value |
|---|---|
| Density at 1 MHz, code 1023 | 29.1 to 29.4 pA/sqrt(Hz) |
| Rms from fs/8192 to fs/2 that a full-scale sine sees | 77.4 to 77.7 nA |
| SNR of a full-scale sine over that band | 79.37 to 79.43 dB |

The figures come from the noise deck that the spectrum bench runs for each of the 20 samples. At full scale the
bias mirror's diodes give most of the noise at 1 MHz, at mid scale the load resistors do (`doc/noise.rst`).

## Stability and start-up

Maitrim has no feedback amplifier and no self-biased block. Every bias comes from the current that you feed
into IREF, through diode-connected mirrors, so there is no loop whose stability would need to be shown and no
second operating point for a start-up circuit to avoid. With IREF at zero every cell carries no current. When
RST_N is low, the latch drivers clear and every cell steers to OUTN.

## What the figures rest on

The cell array is the drawn layout, extracted by Magic with capacitance, in every full-DAC bench and in every
block deck of the model. The bias mirror, latch drivers, load resistors and the kit's buffers are schematic
transistors with junction areas and estimated wire loads. Each figure says whether it comes from the model, from
a transistor run with the extracted array, or from the schematic alone. Records too long for a transistor run,
such as the spectrum, come from the model (`doc/model.rst`), which takes every parameter from block runs at the
same corner and sample.
