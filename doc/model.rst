Behavioural model
=================

The model (``maitrim/model.py``) gives the DAC's output current in every clock
period for any code sequence. It takes all of its parameters from block
simulations that the same bench runs at the same corner and mismatch sample,
and it stores nothing between runs. Three command benches use it:

=============  ===================================================  ===========================
Bench          Block runs, then                                     Figures
=============  ===================================================  ===========================
linearity      mismatch deck, output curve deck; the static          dnl_lsb, inl_lsb
               transfer with RTC off
spectrum       mismatch, output curve and noise decks, the cell      sfdr_db,
               step deck in NRZ and in RTZ mode; a full-scale tone   sfdr_thermometer_db,
               with RTC on and with plain thermometer coding, in     rtc_gain_db, rtz_sfdr_db,
               both modes                                            rtz_sfdr_thermometer_db,
                                                                     rtz_rtc_gain_db
agreement      mismatch and output curve decks; the current at       fs_error_pct
               code 1023 against a full-DAC transient
=============  ===================================================  ===========================

Every deck holds the bias mirror at trim code 16, the cell array (its extracted
layout under signoff), the rppd loads and a 32 uA reference into IREF, all on
transistors, and ``maitrim/blocks.py`` runs the mismatch and output curve decks
for all three benches.

Terms
-----

Each clock period of 20 ns gives one sample, the mean output current over the
period that starts at the 50% point of the CLK falling edge at the DAC's CLK
pin, the edge that moves the switches. The sample is built from four terms.

Cell currents
   Each unit and binary cell alone on OUTP, one operating point each, from the
   mismatch deck (``doc/linearity.rst``).

Output conductance
   The group curves of the output curve deck refer each cell to the output
   voltage, and each output is solved for its own voltage through its load
   (``doc/linearity.rst``, output conductance). OUTN is solved alike with the
   cells that are off. The curves are DC sweeps, not an ``.ac`` response,
   because a sample is a period mean and the output settles within the period.

Switching
   Each cell that toggles at the start of a period adds a charge to that
   period. The charge has a linear part, the cell's current times its delay
   from the CLK edge at the DAC's pin to its step's 50% point, and a glitch of
   the switch pair that does not scale with the cell's current. All of it
   comes from the cell step deck, one run of the DAC top at the sample's
   mismatch draw (see Settling and glitch terms). Unit 0 is stepped alone
   through its own latch driver for the shape of a unit's step and its
   glitch, each binary cell is stepped alone for its own glitch, and the
   gates of all 37 pairs are timed while every cell toggles. Each pair's
   delays are unit 0's moved by the difference of its gate crossing times
   from unit 0's, so each pair carries its own timing, and every delay
   includes the clock buffer and wire between CLK and the latch drivers.
   A toggle's charge holds its first period, and the isolation tail below
   carries the rest into the following periods.

Isolation tail
   Every switch drives its output through an isolation device, a cascode
   whose gate (ISO) rests at AVDD in NRZ mode. After a switch turns off, its
   drain A recharges from that output through the isolation device in weak
   inversion, so the output keeps a current :math:`q / (t - t_0)` with
   :math:`t` from the CLK edge, for as long as the switch stays off. At the
   next turn-on the switch discharges A, and that output misses exactly the
   charge that the tail gave it. The tail is therefore a memory across
   periods (design review, finding 27), and the model counts for every side
   of every pair the periods since its turn-off (see Isolation tail below).

Return to zero
   In RTZ mode the sample comes from a term of its own in place of the
   switching term (see Return-to-zero mode below).

Step size
   A step of many cells at once moved more charge than its cells do one at a
   time. The cause was the coupling between the units' S nets, whose drain
   tracks ran side by side (``doc/switching_trace.rst``). Units that switch
   together move their S nodes together, the capacitance between them stops
   loading them, and their charge arrives early, by about 1 ps for every fF
   of coupling among the units that toggle. With the S nets shielded
   (``doc/layout.rst``) the cell step deck still measures what a step of 8
   units (256 codes) across mid-scale moves beyond the 8 pairs' own charges,
   and the model gives a period whose net step is n units the share
   (n^2 - |n|) / 56 of that excess when n exceeds one unit, taken separately
   for steps up and down and for each output. With the isolation devices, at
   tt without mismatch on the schematic (``build/model_dyn_rtc``, 23 December
   2026), the excess is +2.15 fC on OUTP at turn-off and +1.67 and -1.42 fC on
   OUTN at turn-on and turn-off, against about 620 fC for the step itself, so
   it is small. The excess on OUTP at turn-on is the isolation tail's limit
   and is not carried here. Its
   square form was first chosen by fitting the dynamic bench's own record,
   and the coupling that it stood for grew with the units switched together
   rather than with the step, so the form is not a measured law.

Noise
   White Gaussian samples of the differential output current, drawn from a
   generator seeded with the sample's seed (SIGNOFF_SEED). Their rms is the
   ``.noise`` estimate of the held circuit over fs/8192 to fs/2, the mean of
   the full-scale and mid-scale powers (``doc/noise.rst``). ngspice has no
   periodic noise analysis, so this is an estimate. Switching noise, clock
   jitter and the noise of the reference current that you feed into IREF are
   not in it.

The unit selection comes from ``maitrim/rtc.py``, the same rule that the
encoder bench holds the RTL to. The model runs the encoder from reset, so the
pointer holds for 4 samples and then leaps to the LFSR's next value, and with
RTC off the units are taken from unit 0. ``tests/test_spectrum.py`` checks the
vector form of the selection against the encoder's own ``encode`` for 3000
samples of the tone, with RTC on and off.

Isolation tail
--------------

A side (OUTP or OUTN) of a pair that has been off for :math:`j` periods has drawn

.. math::

   D(j) = \min\left( w \, q \ln \frac{jT - t_0}{T - t_0}, \; w L \right)

beyond its first period, with :math:`T` the 20 ns period, :math:`w` the pair's
share of a unit's drain capacitance (1 for a unit, the switch width over 5 um
for a binary cell) and :math:`L` the limit below. In period :math:`j \ge 2` of
its off time the side adds :math:`D(j) - D(j - 1)` to its output, and at its
turn-on after :math:`N` periods off it takes :math:`D(N)` back. Its first
period is in the toggle's own charge, so the model never counts it twice. The
sequence is taken to repeat, and a side that is never on draws nothing.

Both sizes come from the NRZ cell step deck (``doc/settling_model.rst``,
isolation tail), not from a full-DAC run. :math:`q` and :math:`t_0` are fitted
to OUTN at the ends of the six periods from 40 to 240 ns, after units 1 to 15
have left it at 20 ns. The limit :math:`L` is the charge that the first turn-on
onto OUTP after the operating point returns beyond a turn-on after one period
off: unit 0 and the binary cells first reach OUTP from the operating point,
where A sits at its DC level, while units 16 to 23 turn on at 320 ns one period
after their turn-off. Without mismatch, the group step's excess on OUTP at
turn-on, divided by its 8 units, is that difference. On the drawn array at tt
it is 0.3506 fC against a tail charge :math:`q` of 0.2579 fC, so
:math:`L = 1.36 q` (the dynamic_rtc run folder of the clean-clone CI run of
commit af13756). Under mismatch the group's excess is the small difference of
larger charges and read -0.38 to -0.83 fC a unit on three spectrum samples of
that run, so each sample takes :math:`L = 1.36 q` with its own fitted
:math:`q`. Every pair's turn-on onto OUTP is raised by :math:`w L` to refer it
to one period off, the group step keeps its OUTP turn-on excess beyond
:math:`8 L`, and the other three excesses stay as measured. On that drawn array
:math:`t_0` fits at -8.6 ns without mismatch and -4.9 to -9.3 ns on the three
samples, so the fit searches -19.5 to 5 ns.

Return-to-zero mode
-------------------

With the RTZ pin high, every period has an RTZ phase while CLK is low, in
which ISO is low, both outputs carry no cell current and the switches move,
and a data phase while CLK is high, in which ISO rises and RZ falls after it.
Every cell therefore enters each data phase from the same state, and the
pairs' timing and the isolation tail drop out. A sample is still the mean
over the period from one CLK falling edge to the next, so it holds the RTZ
phase's return of the data phase before and the data phase of its own code:

.. math::

   Q_P(k) = \frac{T}{2} I_P(k) + \sum_c s_c(k) S_{P,c} + \sum_c s_c(k - 1) R_{P,c} + F_P

with :math:`I_P(k)` the settled OUTP current of code :math:`k` (the static
model, output conductance included), :math:`s_c(k)` 1 when cell :math:`c` is on
OUTP in period :math:`k`, :math:`S_{P,c}` the cell's start charge (the data
phase's late start beyond half a period of its settled current),
:math:`R_{P,c}` its return (the fall of the output after ISO falls, in the next
period) and :math:`F_P` the floor, the charge of a period beyond its cells. OUTN
is the same with the cells that are off. The sample is :math:`Q / T`.

Every term comes from the cell step deck run in RTZ mode
(``doc/settling_model.rst``, RTZ mode): the units take unit 0's start and
return, and each binary cell its own. Each floor is the mean, over the deck's
periods from 40 ns to unit 0's on period, of the period's charge less the
model's terms of that period.

Spectrum
--------

The tone is a full-scale sine at 627/8192 of 50 MS/s, rounded to the 1024
codes, so each record holds whole cycles and no window is needed. The model
takes 32 consecutive records of 8192 samples, forms the periodogram of each
and averages them. SFDR is the tone bin over the largest other bin from bin 1
to the Nyquist bin (4096). A spur at the Nyquist bin reads up to 6 dB high,
since that bin holds the whole tone rather than half of it, which errs on the
safe side. The differential output (OUTP less OUTN) is judged,
and the bench also prints OUTP alone. RTC on and plain thermometer coding use
the same cells, switching terms and noise draw, and so do the two modes: the
mismatch, output curve and noise decks are run once, and only the cell step
deck is run again, in RTZ mode. The rtz_ figures are the same three as in NRZ
mode, from the RTZ terms. The bench also prints rtz_binary_error_lsb, the
largest binary cell's data-phase charge error (``doc/switching_trace.rst``),
and tail_fc, the tail's :math:`q`.

The codes alone limit the SFDR: the ideal 10-bit tone reads 81.8 dB, with its
largest spur at bin 1241. So the RTC gain of a sample can be at most 81.8 dB
less the SFDR that plain thermometer coding gives.

Agreement
---------

The agreement bench runs the mismatch and output curve decks at the corner,
without mismatch, and takes the model's OUTP current at code 1023. It then
runs the whole DAC (``benches/agreement.sp``: the function bench's harness with
the encoder in Icarus and the extracted array) with RTC off: code 1023 for four
periods, then 512, 511, 341 and 682 for two periods each. Full scale is the
mean OUTP current over 130 to 170 ns, two clock periods that start 30 ns after
the code reached the switches. Both runs use trim code 16, the same loads,
supplies, temperature and 32 uA reference, and fs_error_pct is the magnitude
of the difference as a share of the transistor figure.

At code 1023 every binary cell and 31 units are on, and RTC is off, so that
row sees the cell currents and the output conductance but not the binary
weights or the unit order, and nothing of switching, RTC or noise. The four
other codes give each binary cell and half the units alone, and the bench
prints the largest difference at the end of their second period as
code_error_lsb, which no row judges. No bench compares the model's switching,
RTC and noise terms with a transistor run of the same codes.

Results
-------

These runs were made while the benches were built, on 22 December 2026, from
the project root. The figures of the signoff run that the datasheet quotes are
given there, at every corner.

The agreement bench at tt, run by ``signoff sim`` from a working configuration
that held it beside the library, cell and spice sections of
``signoff/maitrim.toml``, took 2.0 minutes. It gave 1023.319 uA from the model
and 1023.325 uA from the transistors at code 1023 (fs_error_pct 0.00058), and a
largest difference of 0.047 LSB at the other codes (at code 512).

The spectrum bench was run on 23 December 2026 with ``signoff sim`` at tt
over two mismatch samples (``--samples 2 -j 1``), from a working copy of
``signoff/maitrim.toml`` whose spectrum bench also lists sg13g2_buf_4 and
sg13g2_buf_16, which the DAC top in the cell step deck instantiates. It gave
an SFDR with RTC on of 74.49 and 73.62 dB, and 72.65 and 72.15 dB with plain
thermometer coding, so an RTC gain of 1.84 and 1.47 dB. A sample took 121 and
125 s with one ngspice at a time: the mismatch deck 45 and 48 s, the output
curve 4 s, the cell step 65 and 66 s, the noise deck 5 s and the model about
1 s.

The spectrum bench with the RTZ mode and the isolation tail was run on 23
December 2026 with ``signoff sim signoff/maitrim.toml spectrum --corner tt
--samples 3 -j 1 --schematic --out build/model_spectrum``:

==========================  ==========  ==========  ==========
Figure                      Sample 1    Sample 2    Sample 3
==========================  ==========  ==========  ==========
sfdr_db                     76.28       77.30       76.10
sfdr_thermometer_db         75.55       77.17       76.21
rtc_gain_db                 +0.73       +0.13       -0.11
rtz_sfdr_db                 82.27       82.10       81.74
rtz_sfdr_thermometer_db     72.99       69.95       78.28
rtz_rtc_gain_db             +9.28       +12.15      +3.46
rtz_binary_error_lsb        0.094       0.057       0.173
tail_fc                     0.322       0.284       0.251
==========================  ==========  ==========  ==========

A sample took about 6.2 minutes of CPU, of which the cell step deck took 142
to 154 s in NRZ mode and 185 s in RTZ mode. In sample 3 bit 3's data-phase
charge lies 0.173 LSB from its share and bit 4's 0.121 LSB.

RTC gain
--------

The specification's stretch row asks for 10 dB of SFDR from RTC over plain
thermometer coding on the same seed. The model misses it, and in some samples
RTC reads lower than plain thermometer coding. Five runs are recorded.

1. Two samples at tt while the bench was built (``signoff sim
   signoff/maitrim.toml spectrum --corner tt --samples 2 -j 2``): a gain of
   8.30 and 5.60 dB. RTC on reached 80.3 and 82.0 dB, near the 81.8 dB that
   the codes allow.
2. The 20 samples of the signoff run that the datasheet quotes: a gain of
   -4.04 dB (sample 15) to 9.77 dB, with RTC on from 68.9 dB (sample 10) to
   82.05 dB, and plain thermometer coding from 66.7 to 80.6 dB. In 12 of the
   20 samples the largest spur with RTC on is the second
   harmonic (bin 1254).
3. The model rebuilt from the run folders of samples 1, 7, 10 and 15 of that
   run with terms changed, with ``maitrim/model.py`` and ``maitrim/spectrum.py``
   as committed:

==========================================  =========  =========  =========  =========
SFDR, RTC on / plain, dB                    Sample 1   Sample 7   Sample 10  Sample 15
==========================================  =========  =========  =========  =========
The bench's model                           80.3/72.0  71.2/72.9  68.9/69.8  76.5/80.6
Without the switching term                  81.9/73.9  81.9/81.9  81.9/79.6  81.8/77.2
Binary cells' glitch scaled by current      82.0/72.3  70.9/72.5  68.7/69.5  76.0/82.0
Equal delay for turn-on and turn-off        55.7/59.5  55.5/57.8  55.4/57.5  55.8/59.2
==========================================  =========  =========  =========  =========

The switching term sets the second harmonic with both codings. What is left
of a unit's charge after one turn-on and one turn-off, the sum of the two
toggles' charges, is under 2 fC, since the turn-off's longer delay nearly
cancels the glitches. With plain thermometer coding that residue comes
once for every unit that the step moves, which follows the magnitude of the
tone's slope, an even function. With RTC each pointer jump toggles about
c (32 - c) / 32 units on and as many off at count c, a parabola in the code,
so RTC turns the residue into a second harmonic rather than spreading it. On
OUTP the residue runs from -1.66 fC (sample 10, the lowest SFDR) to +0.59 fC
over the 20 samples, with the opposite sign on OUTN, which is why the spur
moves by 13 dB over the samples. How the binary cells' glitch is taken
hardly matters, and with equal delays the residue would be larger.

4. Two samples at tt with each pair's own timing and the binary cells' own
   steps, from the cell step deck on the DAC top (the spectrum run of 23
   December 2026 given under Results): a gain of 1.84 and 1.47 dB, with RTC
   on at 74.49 and 73.62 dB and plain thermometer coding at 72.65 and 72.15
   dB. In both samples and with both codings the largest spur is at bin 3803,
   the seventh harmonic folded near the Nyquist frequency. The model rebuilt
   from the two run folders with terms changed gave:

==========================================  =========  =========
SFDR, RTC on / plain, dB                    Sample 1   Sample 2
==========================================  =========  =========
The bench's model                           74.5/72.7  73.6/72.2
Unit 0's timing on every pair               74.3/72.7  72.2/72.1
Unit 0's glitch on the binary cells         78.1/78.4  76.5/75.4
No glitch on the binary cells               77.4/78.0  75.9/74.9
Without the switching term                  81.9/73.9  81.8/78.5
==========================================  =========  =========

The spur at bin 3803 comes from the binary cells. Each of their toggles moves
the gate feedthrough of its switch pair, about 7.7 fC on OUTP, negative at
turn-on and positive at turn-off, whatever the cell's weight. At a binary carry
several cells toggle for a change of one LSB, so their charges follow the code
but not its value, and the difference from one period to the next lifts the
high harmonics. Without the binary cells' glitch that spur falls below -87
dBc, and the second harmonic sets the SFDR again. The units carry the same
feedthrough, but the count of units turned on less those turned off is the
change of the count, so theirs stays linear. With its own timing, sample 2's
second harmonic with RTC fell from -72.2 to -75.8 dBc against unit 0's timing
on every pair, while sample 1's rose from -81.3 to -77.3 dBc. The units'
residues averaged -0.58 and -0.72 fC (0.24 and 0.33 fC sigma), where unit 0's
was -0.35 fC in sample 1 and -1.09 fC in sample 2.

5. The 20 samples of the signoff run that the datasheet quotes, after the
   binary switch pairs were scaled with their current (``doc/switching_trace.rst``)
   and with the step size term: a gain of -4.52 to 7.49 dB, with RTC on from
   71.7 to 78.2 dB and plain thermometer coding from 67.5 to 79.8 dB. With the
   binary cells' charges now following their weight, the spur at bin 3803 is
   gone, and the largest spur with RTC on is the second harmonic (bin 1254) in
   16 of the 20 samples. Against run 2, the worst sample moved from 68.9 to
   71.7 dB, away from the sfdr row's limit of 60 dB, while the best fell from
   82.1 to 78.2 dB, toward it, because the model now carries each pair's own
   timing and the step size term.

6. The 20 samples of the clean-clone CI run of commit 8b9be9b, with the
   S nets decoupled in the layout and the 1 uA switch pair at one finger: a
   gain of -5.60 to 8.76 dB, with RTC on from 72.7 to 81.9 dB and plain
   thermometer coding from 67.9 to 81.7 dB. The new layout orders the
   extracted devices differently, so each sample number draws another
   mismatch than in run 5.

One design change was made, the scaled binary switches, which took the binary
cells' feedthrough out of the spectrum. The second harmonic that the units'
residues make under RTC's pointer jumps remains. Balancing a unit's turn-on
and turn-off charges in the latch driver, or the return-to-zero cell that the
specification leaves to later work, would remove that residue at its source.
The sfdr row, at least 60 dB with RTC on, is met in every sample (71.7 dB
at worst). The rtc_gain row is printed as missed by signoff and stands in
``signoff/pending`` with its figures.

Dynamic bench
-------------

The dynamic bench holds the model to the transistors on the same codes. It runs the whole DAC
(``benches/dynamic.sp``: the function bench's harness, the encoder in Icarus, trim code 16, tt, no
mismatch) on a coherent full-scale sine of 11 cycles in 128 samples, after 4 lead-in samples that are the
record's last. Each coding and mode is a bench of its own, the NRZ ones in ``signoff/dynamic.toml`` and the RTZ
ones in ``dynamic/rtz.toml``, which ``make dynamic-rtz`` runs outside CI. Each first runs the
mismatch, output curve and cell step decks for the model (the cell step in the bench's own mode) and then
its transient:

=======================  ===========================================  =====================
Bench                    Command                                      Stimulus
=======================  ===========================================  =====================
dynamic_rtc              ``python3 -m maitrim.dynamic rtc``           dynamic_rtc.hex
dynamic_thermometer      ``python3 -m maitrim.dynamic thermometer``   dynamic_thermometer.hex
dynamic_rtz_rtc          ``python3 -m maitrim.dynamic rtz_rtc``       dynamic_rtz_rtc.hex
dynamic_rtz_thermometer  ``python3 -m maitrim.dynamic rtz_thermometer``  dynamic_rtz_thermometer.hex
=======================  ===========================================  =====================

The RTZ stimulus files set rtz_en in every word, so the encoder's rtz_on holds the RTZ pin high from the
first word. The benches run side by side as jobs, in a configuration apart from ``signoff/maitrim.toml``
so that they start with the run rather than after every row of the specification. Each period of the
transistor record is read as the model defines a sample, the mean of OUTP less OUTN from the CLK falling
edge at the DAC's pin to the next. The model takes the same codes from reset without noise, since the
transient has none, and it puts 400 periods with every cell on OUTN before them, as the reset does, so
that the drains that are off from the start have drawn their tail's limit. The record was chosen before
either side was compared and stays as it is.

==================  ==========================================  ===========
Figure              Meaning                                     Limit
==================  ==========================================  ===========
error_rms_lsb       transistors less model, sample by sample,   at most 0.5
                    rms
sfdr_gap_db         model less transistors, SFDR of the         -3 to 3
                    128-sample record
hd3_gap_db          the same for the third harmonic (bin 33)    -3 to 3
==================  ==========================================  ===========

Each bench's three figures are rows of their own (dynamic_error_rtc, dynamic_sfdr_gap_rtc,
dynamic_hd3_gap_rtc, and the same for thermometer, rtz_rtc and rtz_thermometer). The error is given in
LSB of one output: 1 uA in NRZ mode, and in RTZ mode the step of the model's OUTP sample for one code,
about a third of that, which the bench prints. Each bench also prints the SFDR on both sides, the third
harmonic of the transistors less the model, and a fit of the difference to the step and to the step
times its magnitude.

The deck integrates at the cell step deck's reltol=1e-4 and chgtol=1e-13 with steps of 2 ns at most.
At reltol=1e-3, as before the isolation devices, the full-scale steps came out smeared over 1.5 ns, and
the samples of the first 26 periods (RTC on, NRZ) differed from a run at the tighter settings by up to
0.78 LSB, in proportion to each period's step. The model less the loose record then read 0.84 LSB rms,
nearly all of it in proportion to the step (-3.7 mLSB a code), while against the tight record the same
periods read 0.31 LSB rms (the loose run in ``build/model_dev_rtc``, the tight one by hand from the same
deck with only its option and tran lines changed, both at tt on 23 December 2026).

The benches were run on 23 December 2026 with ``signoff sim signoff/dynamic.toml BENCH --corner tt -j 1
--schematic --out build/model_dyn_NAME`` (the RTZ bench from the same configuration before it moved to
``dynamic/rtz.toml``), on the schematic cell array, with the RTZ driver of commit 825a416, whose RZ
followed ISO's level alone, before commit 0bfb26e raised it from the logic as the RTZ phase opens. The clean-clone run's NRZ figures are in the README.

=======================  ==========  ==========  ==========  ============  ============  ========
Bench                    error_rms   sfdr_gap    hd3_gap     SFDR, trans-  SFDR, model   CPU
                         LSB         dB          dB          istors, dB    dB            min
=======================  ==========  ==========  ==========  ============  ============  ========
dynamic_rtc              0.289       +0.52       -0.52       73.41         73.94         23.2
dynamic_rtz_rtc          1.689       +9.28       -12.84      64.22         73.50         31.7
=======================  ==========  ==========  ==========  ============  ============  ========

With RTC on in NRZ mode the difference holds -1.1 mLSB a code of step and -0.010 LSB per 10^4 codes
squared of step times its magnitude, and the third harmonic of the transistors less the model is -91.4
dBc. The same model without the isolation tail, rebuilt from that run's folder, reads 0.495 LSB rms, an
sfdr_gap of +1.01 dB and an hd3_gap of -1.83 dB.

In RTZ mode (RTC on, one LSB of a sample 0.360 uA) the three rows are missed. The transistors read a
third harmonic of -64.2 dBc that the model lacks (-77.1 dBc), and the difference holds +9.5 mLSB a code
of step and -0.37 LSB per 10^4 codes squared of step times its magnitude. The data phases of that record
overshoot by about 12% of their level after RZ falls and settle from 14 to 17 ns into the period, and the
cell step deck takes each cell's start at mid-scale only, so a start charge that depends on the output
level is the likely cause; it is not yet traced in the circuit. The RTZ transient took 28.1 minutes of
CPU at reltol=1e-4, over the bench's former 25. dynamic_thermometer and dynamic_rtz_thermometer were not
run at this state of the circuit.

Earlier runs
~~~~~~~~~~~~

The runs below were made on 23 December 2026, before the isolation and RTZ
devices were added, with ``signoff sim signoff/maitrim.toml dynamic --corner
tt`` (both codings in one bench) at reltol=1e-3.

The third harmonic of this record is set mostly by the codes' own rounding
(-77.3 dBc in the settled outputs), and the dynamic error adds to it with its
own phase, so a small difference in the dynamic error moves the third
harmonic by several dB. Three attempts are recorded. The first two are runs of
``signoff sim signoff/maitrim.toml dynamic --corner tt`` on 23 December 2026,
the cell array drawn with scaled binary switches and extracted. The third
rebuilt the model from the second run's folder with one term added by hand:

====================================  ===========  ===========  ===========
Model                                 error_rms    sfdr_gap     hd3_gap
                                      LSB          dB           dB
====================================  ===========  ===========  ===========
Each pair's own timing, each binary   0.693        +2.65        +15.4
cell's own charges, real clock path
The same and the step size term       0.242        +2.65        +9.34
The same and a delay that follows     0.219        +2.65        +9.70
the output level (not adopted)
S nets decoupled in the layout, the   0.232        +0.58        +1.55
step size term measured again
====================================  ===========  ===========  ===========

In the first attempt the difference held +0.13 to +0.15 LSB per 10^4 codes
squared of step times its magnitude, which the step size term took out
(-0.02 to -0.03 left). With it the transistors read an SFDR of 71.6 dB (RTC
on, spur at bin 53, fs/2 less the tone) and 73.7 dB (plain thermometer), and
the model 74.2 and 74.1 dB. The third harmonic reads -88.1 and -92.1 dBc on
the transistors and -82.8 dBc in the model.

The third attempt tested the level term that the transistor record shows: a
step up moves its charge 18 ps later for every unit of output level (from -1
at code 0 to +1 at code 1023) and a step down 5.7 ps earlier, read off the
transistor record itself. It lowers the sample error (0.219 and 0.119 LSB rms
with RTC on and off) but leaves the third harmonic's gap (+5.19 and +9.70 dB),
so it is not the gap's cause, and it is not adopted, since it was taken from
the record that the bench judges. The fourth row is the clean-clone CI run
of commit 8b9be9b, on the layout whose S nets are shielded: the difference
then holds +0.033 and +0.018 LSB per 10^4 codes squared of step times its
magnitude (RTC on and off), the transistors read an SFDR of 73.7 dB both
ways and the model 74.3 and 74.2 dB, and the row is met. The third
harmonic of the transistors less the model, which the record's code rounding
does not reach, is -79.3 and -80.9 dBc.

Limits of the model
-------------------

- The isolation tail follows one law for every pair, scaled by switch width,
  and it is fitted to one output after one step of 15 units. Its limit is a
  fixed multiple of its charge, taken from the group step without mismatch,
  which also holds whatever that group moves beyond its units' own charges at
  that edge. The six readings set the start :math:`t_0` only loosely.
- In RTZ mode each cell's start and return are taken at mid-scale and in
  proportion to nothing else, so a data phase whose settling depends on the
  output level or on how many cell inputs move during it is not modelled.
  Both outputs' settled levels move together by 0.2 to 0.3 uA between periods
  whose data phases start with a cell input falling and rising, which the
  start, read from OUTP less OUTN, leaves out.
- Every unit's step has unit 0's shape, moved by its own gate timing. The
  gates are timed while every cell toggles at once, and each toggle's charge
  is taken at mid-scale. In the dynamic bench's record a step up at the top
  of the range moves about 36 ps later than one at the bottom, which the
  model lacks.
- The step size term is measured at one size (8 units) and taken to grow with
  the square of the step. Its cause, the S nets' coupling, is cut in the
  layout, and what remains is small.
- The units take unit 0's glitch. Each binary cell has its own.
- Noise is white over the band. Its 1/f part below a few hundred kHz is in the
  rms but not in its shape.
- The output voltage's effect on the cascode drains (the S nodes) is inside
  the output curve, at DC only.
