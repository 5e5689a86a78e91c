Settling and glitch terms
=========================

The model builds its spectra from one output current a sample, and it adds
the dynamic error as a charge at every switch toggle. Those charges come from
one transient of the DAC top, in which unit 0 and then each binary cell are
switched on and off alone, and every cell is then toggled and toggled back to
time each switch pair's gates. The cell step bench (``python3 -m
maitrim.response``) runs the deck, reads its record with
``maitrim/response.py`` and returns a ``CellStep`` that holds unit 0's step,
the binary cells' steps and the gate crossing times of all 37 pairs.

Cell step deck
--------------

The deck (``benches/cell_step.sp``) instantiates the DAC top, ``maitrim_dac``,
so it holds the bias mirror, the cell array (the extracted layout when signoff
simulates it), the 37 latch drivers with their gate wires, the clock and reset
buffers with their wires and the load resistors, as the full-DAC
benches simulate them. The deck adds a 1 pF cap_cmim (25.8 um by 25.8 um) on
each output, as the step bench loads them, and 32 uA into IREF from AVDD with
1 Gohm and 1 pF across it. The output currents are read by the 0 V sources
VSENSEP and VSENSEN between AVDD and RTOPP and RTOPN.

CLK, RST_N, the trim code (16) and the cell inputs U31 to U0 and B4 to B0 come
from pulse and PWL sources through sg13g2_buf_2 cells on the bench's own 1.2 V
supply, with edges of 100 ps at the buffer inputs. The inputs move with the
CLK rising edge at the sources, as the encoder's output register would, and
each cell follows its input at the next CLK falling edge. Every time in the
record is taken from the 50% point of the CLK falling edge at the DAC's CLK
pin, so the clock buffer, its wire and the latch drivers' own delay are inside
every delay that the model uses. If the DAC top's clock distribution changes,
the deck follows it with no edit.

Units 1 to 15 sit on OUTP from the first edge, and units 16 to 31 and every
binary cell on OUTN. OUTP then steps between 480 and 512 uA for unit 0, so that
both outputs and the switch drains sit at mid-scale, where the major carry
toggles.

================  ===============================================================
CLK falling edge  Event
================  ===============================================================
before 4 ns       RST_N low through the operating point, every cell on OUTN
20 ns             units 1 to 15 turn on
40, 60 ns         bit 0 turns on, then off
80, 100 ns        bit 1 turns on, then off
120, 140 ns       bit 2 turns on, then off
160, 180 ns       bit 3 turns on, then off
200, 220 ns       bit 4 turns on, then off
240, 260 ns       unit 0 turns on, then off
280 ns            every cell toggles: units 1 to 15 turn off, all others turn on
300 ns            every cell toggles back
320, 340 ns       units 16 to 23 turn on together, then off (a step of 256 codes)
362 ns            end of the record
================  ===============================================================

The deck writes ``cell_step.txt`` in the run folder with i(VSENSEP),
i(VSENSEN), v(clk) and the GP and GN gate voltages of every switch pair at
every time point. It integrates with trapezoids at reltol=1e-4 and KLU, with
chgtol=1e-13 and a step limit of 2 ns. Each CLK edge moves the internal nodes
of 37 latch drivers, and with the default chgtol those small charges set the
step through every edge. The deck also sets rshunt=1e12, 1 Tohm from every
node to ground (3 pA at most), because the operating point of mismatch sample
7 met a singular matrix and failed gmin and source stepping without it. With
the binary switches scaled, KLU failed the operating points of samples 7 and
14 even with the shunt (clean-clone CI run of 23 December 2026), and SPARSE
solved both. The bench therefore runs the deck again with SPARSE when KLU
meets a singular matrix. On sample 1, which both solve, the two gave the same
residue, pair timing, binary charges and group step within 1e-6 fC and 1e-6 ps,
and SPARSE took 102 s of CPU against about 65 s with KLU. At tt
without mismatch the transient took the same 1108 time points and 5644
iterations with and without it. The settings were compared at tt on the deck that
signoff wrote for mismatch sample 1, with only the ``option`` and ``tran``
lines changed, one ngspice at a time on 23 December 2026:

=============================================  ========  =============================================
Step limit and tolerances                      CPU time  Result against the reference
=============================================  ========  =============================================
20 ps, default chgtol (reference)              407 s     the figures that the other rows are held to
2 ns, chgtol=3e-14                             88 s      residue within 0.02 fC, pair timing within
                                                         1.6 ps rms, binary charges within 0.06 fC
2 ns, chgtol=5e-14                             82 s      residue within 0.05 fC, pair timing within
                                                         0.9 ps rms, binary charges within 0.08 fC
2 ns, chgtol=1e-13 (chosen)                    67 s      residue within 0.01 fC, pair timing within
                                                         1.9 ps rms, binary charges within 0.12 fC
2 ns, chgtol=3e-14, vntol=1e-5                 89 s      the same figures as chgtol=3e-14 alone
2 ns, chgtol=3e-14, abstol=1e-11               82 s      the same figures as chgtol=3e-14 alone
=============================================  ========  =============================================

The first row is held as the reference, since reltol=1e-5 failed the
operating point of that sample. Pair timing is each pair's turn-off less
turn-on crossing, taken from unit 0's, which spreads by 7.8 ps sigma over the
pairs in that sample. The chosen settings read unit 0's delays 8 and 15 ps
later than the reference and its charges up to 0.17 fC larger, which moves the
turn-on and turn-off together and so delays the whole output without
distorting it.

Terms
-----

The settled levels are means over 1 ns that ends 0.2 ns before the next CLK
falling edge, as in the DAC benches. For a cell turned on at edge
:math:`t_e`, the level before it is read before :math:`t_e`, the on level
before :math:`t_e + T` and the off level before :math:`t_e + 2T`, with
:math:`T` the 20 ns period. The step of the cell is :math:`a = I_{on} -
I_{off}` on OUTP.

The charge of a toggle is taken over one period from its edge, on OUTP and on
OUTN alike:

.. math::

   Q_{on} = \int_{t_e}^{t_e + T} \left( i(t) - I_{on} \right) dt, \qquad
   Q_{off} = \int_{t_e + T}^{t_e + 2T} \left( i(t) - I_{off} \right) dt

Unit 0's delays :math:`t_{d,rise}` and :math:`t_{d,fall}` run from the edge to
the last crossing of the step's 50% level within one period, taken by linear
interpolation between time points. The last crossing is used because the gate
feedthrough can swing the current past its 50% level before the step. The
glitch is the charge that a step at that delay leaves unexplained:

.. math::

   G_{on} = Q_{on} + a \, t_{d,rise}, \qquad G_{off} = Q_{off} - a \, t_{d,fall}

The gate crossing of a pair is the time after the edge at which GP - GN
changes sign, rising at a turn-on and falling at a turn-off, interpolated
between time points. The pairs are timed at 280 and 300 ns, where every pair
turns on at one edge and off at the other, and where the outputs stay near
mid-scale. The model gives pair :math:`k` the delays

.. math::

   t_{on,k} = t_{d,rise} + c_{on,k} - c_{on,0}, \qquad
   t_{off,k} = t_{d,fall} + c_{off,k} - c_{off,0}

with :math:`c` the crossing times at those edges, so each pair carries the
timing of its own latch driver, gate wires and switches under the run's
mismatch draw, and unit 0's current step stays the shape of every unit's. A
unit toggled in the model adds :math:`G - I_k t_k` to OUTP, with :math:`I_k`
its current. A binary cell's glitch is its own step's charge less its current
times its own delay, :math:`G_{on,b} = Q_{on,b} + a_b t_{on,b}`, so the model
gives it back the charge that it was measured with. OUTN is treated alike with
the opposite sign of the delayed current.

The bench fails, with ``error:`` on stderr and exit code 1, when the record is
missing, has a line that can't be read, lacks a column or holds a value that
is not a number, when a CLK falling edge is not found within 2 ns of its
nominal time, when a step on OUTP is more than 25% from the cell's nominal
current (32 uA for unit 0, 2^b uA for bit b) or has the wrong sign, when OUTN
does not step by the same current within 2% or 0.05 uA, when an output is more
than 1.023 uA from its final level half a period after its edge, when the
levels with the cell off differ by more than 0.1 uA before and after its
pulse, when unit 0's step has no 50% crossing, or when a pair's gates do not cross
exactly once within 4 ns of each of the two toggles, once each way. It also fails when the isolation tail below can't be fitted. The reader
is tested on synthetic records in ``tests/test_response.py``, which carry every
side's tail. A delayed single
pole of 0.25 ns reads back its delay within 2 ps and its charges within 0.05
fC, glitch pulses of -4 to +5 fC on unit 0 and on a binary cell read back
within 0.05 fC, and gate crossings read back within 0.2 ps for every pair,
whichever of the two edges turns it on.

Isolation tail
--------------

After a switch turns off, its drain A recharges from its output through the
isolation device in weak inversion, so that output carries a tail
:math:`q / (t - t_0)` with :math:`t` from the CLK edge, which lasts until the
switch turns on again. In the deck the tail of units 1 to 15 is alone on OUTN
from 40 to 240 ns, once they have left it at 20 ns, since every binary cell is
back on OUTN at the ends of those periods. The reader fits

.. math::

   I_N(t) = I_{N,0} + 15 \, \frac{q}{t - t_0}

to the six settled levels of OUTN that end before the edges at 40, 80, ..., 240
ns, each as the mean of the law over its 1 ns window, by least squares in
:math:`I_{N,0}` and :math:`q` at every :math:`t_0` from -5 to +5 ns and a finer
search around the best. A best :math:`t_0` at either end of the range, or a
:math:`q` that is not positive, fails the read.

Before any step is read, the tail of every side in the deck is taken out of
the record: each side that turns off at an edge carries :math:`w q / (t - t_e
- t_0)` until its next turn-on, with :math:`w` the pair's share of a unit's
drain capacitance (the switch width over 5 um). A side that is off from the
operating point carries none, since its A already sits at its DC level. The
levels are then tail-free, a toggle's charge holds the first period of its own
tail, and a turn-on holds the return of what its side drew in the deck, which
is one period for every turn-on onto OUTN and the whole DC level for the first
turn-on of unit 0 and of each binary cell onto OUTP. ``switching_from_step``
refers those to one period off (``doc/model.rst``, isolation tail).

On the dynamic bench's run at tt without mismatch (``signoff sim
signoff/dynamic.toml dynamic_rtc --corner tt -j 1 --schematic --out
build/model_dyn_rtc``, 23 December 2026), the fit gave :math:`q` = 0.2688 fC a
unit and :math:`t_0` = -0.552 ns, 13.2 nA a unit at the end of a period, with
residuals under 0.4 nA. The first turn-on onto OUTP after the operating point
returned 1.292 fC a unit more than one after a period off, and the group step's
other excesses were +2.145 fC on OUTP at turn-off, +1.670 fC on OUTN at turn-on
and -1.420 fC on OUTN at turn-off.

RTZ mode
--------

The spectrum and dynamic benches run the same deck in RTZ mode with three
lines replaced: ``VRTZ rtzsrc 0 {dvdd}`` holds the RTZ pin high, the record is
written as ``cell_step_rtz.txt`` beside the NRZ record, and the run stops at
284 ns, after unit 0's return, since RTZ mode needs no pair timing. Each
period is split at its CLK rising edge into the RTZ half and the data half.
For a cell on in the data phase of the period from :math:`t_e`:

.. math::

   a = \tfrac{1}{2} \left( \Delta I_P - \Delta I_N \right), \qquad
   S = \tfrac{1}{2} \left( \Delta D_P - \Delta D_N \right) - a \frac{T}{2}, \qquad
   R_P = \Delta R_P, \quad R_N = -\Delta R_N

with :math:`\Delta I` the settled levels at the end of the cell's data phase
less those of a reference period, :math:`\Delta D` the data-half charges less
the reference's, and :math:`\Delta R` the RTZ-half charge of the next period
less that of the cell's own. The reference of unit 0 is the period before its
own, and that of each binary cell the period after, because every cell input
moves in the data phase after unit 0's (for the toggle at 280 ns) and bit 0's
period before is the first after the operating point. The start is taken
from OUTP less OUTN because both outputs' levels move together by 0.2 to 0.3
uA between periods whose data phases begin with a cell input falling and
rising, whatever the cell, which the reader prints as the common shift and
refuses above 1 uA.

The RTZ read fails when the record is missing, unreadable or holds a value
that is not a number, when it ends before unit 0's return, when a CLK edge is
not found, when a cell's step is more than 25% from its nominal current, or
when its common shift is over 1 uA.

On the dynamic bench's RTZ run at tt without mismatch (``signoff sim
signoff/dynamic.toml dynamic_rtz_rtc --corner tt -j 1 --schematic --out
build/model_dyn_rtz_rtc``, 23 December 2026), the deck took 192 s of CPU and gave:

==========  ==========  ==========  ==============  ==============  ===========
Cell        Step, uA    Start, fC   Return on OUTP  Return on OUTN  Common, uA
                                    fC              fC
==========  ==========  ==========  ==============  ==============  ===========
unit 0      32.053      -117.74     +27.79          +27.88          +0.182
bit 0       0.983       -3.77       +0.94           +0.77           +0.142
bit 1       1.979       -7.52       +1.76           +1.68           +0.188
bit 2       3.991       -14.96      +3.47           +3.46           +0.215
bit 3       7.995       -29.41      +6.93           +6.95           +0.229
bit 4       16.013      -58.46      +13.86          +13.90          +0.238
==========  ==========  ==========  ==============  ==============  ===========

A unit's start is 3.67 ns of its current, ISO's rise and the settling of the
data phase, and its return 0.87 ns. The floors were 14.36 fC on OUTP and
16.04 fC on OUTN, and OUTP less OUTN of the deck's periods from 40 to 240 ns
spread by 1.09 fC about the model's.

Results
-------

The figures below were made before the isolation devices. They come from ``python3 -m maitrim.response`` run by ``signoff
sim`` at tt, slow and fast on 23 December 2026, without mismatch, from a
working copy of ``signoff/maitrim.toml`` that held this command bench with the
cells of the DAC top (the spectrum bench's cells and sg13g2_buf_4 and
sg13g2_buf_16). The cell array is its extracted layout and the other blocks are
schematic transistors. One ngspice ran at a time.

=====================================  =========  =========  =========
Figure                                 tt         slow       fast
=====================================  =========  =========  =========
unit_step_ua                           32.013     32.055     31.967
OUTP off, uA                           480.163    480.788    479.478
delay_rise_ns                          1.072      1.417      0.933
delay_fall_ns                          1.318      1.635      1.211
unit 0's gate crossing, on/off, ns     0.758/     1.088/     0.633/
                                       0.750      1.069      0.622
Q on/off, OUTP, fC                     -38.64/    -49.98/    -33.66/
                                       +38.17     +49.37     +33.30
residue_fc                             -0.474     -0.609     -0.359
glitch_on_fc                           -4.32      -4.57      -3.83
glitch_off_fc                          -4.02      -3.02      -5.40
bit 0, Q on/off, OUTP, fC              -7.70/     -7.32/     -8.24/
                                       +7.86      +7.50      +8.37
bit 4, Q on/off, OUTP, fC              -21.05/    -26.31/    -18.92/
                                       +20.92     +26.10     +18.81
crossing_sigma_ps                      1.90       1.20       0.15
ngspice CPU time                       65.0 s     67.7 s     75.5 s
=====================================  =========  =========  =========

These runs were made before rshunt was set. The deck's CPU time depends on
the load of the machine: the tt run took 84 to 93 s, with and without rshunt,
while other runs held the load average near 3.

Against the deck that clocked one latch driver straight from a buf_2, every
delay is about 150 ps longer at tt, which is the DAC top's clock buffer with
its wire and the load of 37 latch drivers. Without mismatch the pairs' gate
timing (crossing_sigma_ps, the spread of turn-off less turn-on over the pairs)
spreads by 0.15 to 1.9 ps, which is the layout's differences between the gate
loads together with the simulator's own scatter at these settings.

A binary cell's charges are mostly the gate feedthrough of its switch pair,
about 7.7 fC on OUTP at tt whatever its current, negative at turn-on and
positive at turn-off. The same feedthrough is inside every unit's charges,
where it moves with the count of units, but the binary cells' does not follow
their weights.

The spectrum bench prints the same terms for every sample. In the two samples
of the run given in Behavioural model, Results, the pairs' turn-off less
turn-on spread by 7.5 and 10.2 ps sigma, and unit 0's residue was -0.35 and
-1.09 fC.

The deck was also run once by hand under the draw of mismatch sample 1, with
unit 20 stepped alone at 320 ns and unit 7 stepped off and on alone at 360 and
380 ns. The residues that they gave are set against the two ways of timing
them:

=================================  ===========  ===========
Residue on OUTP, fC                Unit 20      Unit 7
=================================  ===========  ===========
Stepped alone                      -0.546       -0.515
Unit 0's step, own gate timing     -0.434       -0.551
Unit 0's step, unit 0's timing     -0.345       -0.342
=================================  ===========  ===========

A bench builds the switching term from this deck with
``model.Switching.from_response(response.run_step(env))``.

Approximations
--------------

- Each unit's step has unit 0's shape, moved by its own gate timing and scaled
  by its own current. The other units sit elsewhere in the array, with their
  own extracted S nets and output wiring, which enter only through the gate
  crossing times.
- Unit 0 and the binary cells are stepped in one code state, at mid-scale.
- The gates are timed while every cell toggles at once. Unit 0's own
  crossings, taken at its lone step, differ from those by under 2 ps at tt.
- The charge is cut off one period after the edge. What is left there is
  the isolation tail, which the model carries on.
- The mismatch deck and this deck are separate runs, so they get separate
  mismatch draws. A cell's current in the model comes from the mismatch deck
  and its timing from this one.
- OUTN is given as total charge only, with no delay of its own.
