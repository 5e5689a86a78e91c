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
spectrum       mismatch, output curve, cell step and noise decks;    sfdr_db,
               a full-scale tone with RTC on and with plain          sfdr_thermometer_db,
               thermometer coding                                    rtc_gain_db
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
period that starts at the CLK falling edge that moves the switches. The sample
is built from four terms.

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
   period. The charge has a linear part, the cell's current times the start of
   an equivalent single pole plus its time constant, and a glitch of the
   switch pair that does not scale with the cell's current. Both come from the
   cell step deck, in which unit 0 is switched through its own latch driver
   into the loaded outputs (``doc/settling_model.rst``). A binary cell gets the
   linear part scaled by its current and the unit's glitch. Since the response
   settles to within 1 nA in one period, nothing is carried into the next
   period.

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
the same cells, switching terms and noise draw.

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

``signoff sim signoff/maitrim.toml spectrum --corner tt --samples 2 -j 2`` gave
an SFDR with RTC on of 80.28 and 81.96 dB, and 71.98 and 76.36 dB with plain
thermometer coding, so an RTC gain of 8.30 and 5.60 dB. A sample took about
110 s, of which the mismatch deck took 56 s, the cell step 20 s, the noise
deck 7 s, the output curve 6 s and the model about 5 s.

RTC gain
--------

The specification's stretch row asks for 10 dB of SFDR from RTC over plain
thermometer coding on the same seed. The model misses it, and in some samples
RTC reads lower than plain thermometer coding. Three runs are recorded.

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

No design change was tried. Balancing a unit's turn-on and turn-off charges in
the latch driver, or the return-to-zero cell that the specification leaves to
later work, would remove the residue at its source. The sfdr row, at least 60
dB with RTC on, is met in every sample (68.9 dB at worst). The rtc_gain row is
printed as missed by signoff and stands in ``signoff/pending`` with its
figures.

Limits of the model
-------------------

- The cells switch at one instant. Timing skew between the latch drivers and
  the clock tree's delays are not in the model.
- The glitch of every pair is unit 0's, taken in one code state without
  mismatch.
- Noise is white over the band. Its 1/f part below a few hundred kHz is in the
  rms but not in its shape.
- The output voltage's effect on the cascode drains (the S nodes) is inside
  the output curve, at DC only.
