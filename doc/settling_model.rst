Settling and glitch terms
=========================

The model builds its spectra from one output current a sample, and it adds
the dynamic error as a charge at every switch toggle. That charge comes from
one block transient, in which unit 0 is switched on and off through its own
latch driver into the loads. The cell step bench
(``python3 -m maitrim.response``) runs the deck, reads its record with
``maitrim/response.py`` and returns a ``Response`` with the step, delay, time
constant, charge and glitch of that unit at both transitions.

Cell step deck
--------------

The deck (``benches/cell_step.sp``) holds the bias mirror at trim code 16, the
cell array (the extracted layout when signoff simulates it), the load
resistors and a 1 pF cap_cmim (25.8 um by 25.8 um) on each output, as the step
bench loads them. The reference is 32 uA into IREF from AVDD with 1 Gohm and
1 pF across it. The output currents are read by the 0 V sources VSENSEP and
VSENSEN between AVDD and RTOPP and RTOPN.

One latch_driver drives GP0 and GN0. Its CLK, D and RST_N come from PWL and
pulse sources through sg13g2_buf_2 cells on their own 1.2 V supply, with
edges of 100 ps at the buffer inputs. GP0 and GN0 carry 10 fF each for the
gate wires between driver and array, as the DAC top estimates them. Every
other switch gate is held by a source at AVDD or at 0 V, which are the levels
that the latch drivers hold. Units 1 to 15 sit on OUTP, and units 16 to 31 and
every binary cell on OUTN. OUTP then steps between 480 and 512 uA, so that
both outputs and the switch drains sit at mid-scale, where the major carry
toggles.

=========  ====================================================
Time       Event
=========  ====================================================
0 to 4 ns  RST_N low through the operating point, unit 0 on OUTN
10 ns      first CLK rising edge, D rises
20 ns      CLK falling, unit 0 turns on
50 ns      CLK rising, D falls
60 ns      CLK falling, unit 0 turns off
100 ns     end of the record
=========  ====================================================

The deck writes ``cell_step.txt`` in the run folder with i(VSENSEP),
i(VSENSEN) and v(clk) at every time point. It integrates with trapezoids at
reltol=1e-4, KLU and a step limit of 50 ps, which is a fifth of the output time
constant, so that the fit below has its points. These settings were compared
at tt by running ngspice on the deck that signoff wrote, with only the
``option`` and ``tran`` lines changed (KLU in every row but one):

==========================================  ========  ============================================
Settings                                    CPU time  Result against the reference
==========================================  ========  ============================================
trap, reltol=1e-5, 10 ps (reference)        91 s      the figures that the other rows are held to
trap, reltol=1e-4, 20 ps                    49 s      glitch within 0.06 fC
trap, reltol=1e-4, 50 ps, KLU (chosen)      22 s      glitch within 0.14 fC, delay within 4 ps,
                                                      tau within 2.4 ps
trap, reltol=1e-4, 50 ps, SPARSE            23 s      the same figures as with KLU
gear, reltol=1e-4, 50 ps                    21 s      glitch 0.26 to 0.30 fC lower
trap, reltol=1e-3, 50 ps                    17 s      OUTP 1.8 uA off its level, the reader fails
trap, reltol=1e-4, 0.2 ns                   10 s      3 points on the tail, the reader fails
==========================================  ========  ============================================

Most of the 0.14 fC comes from the 6 ps that delay and time constant add at
turn-off, which the linear part multiplies by the unit current. Spread over a
period, 0.14 fC is 7 nA.

Terms
-----

Each transition is timed from the 50% point of the CLK falling edge that
moves the switch (:math:`t_e`). The settled levels are means over 1 ns that
ends 0.2 ns before the next switching edge, as in the DAC benches. The on
level of OUTP is read before the turn-off edge, and the off level at the end
of the record, two periods after that edge. The unit step is
:math:`a = I_{on} - I_{off}` on OUTP.

The delay is the time from :math:`t_e` to the last crossing of the step's 50%
level within one period, taken by linear interpolation between time points.
The last crossing is used because the gate feedthrough can swing the current
past its 50% level before the step.

The time constant is fitted to the step after its 50% point as a single pole.
With the remaining error :math:`e(t) = (I_{final} - i(t))/(I_{final} -
I_{start})`, a straight line is fitted to :math:`\ln |e|` by least squares
over one of two spans:

- when the step overshoots by 1% or more, from half the overshoot peak down
  to 0.5% of the step;
- otherwise from the 50% point down to 5% of the step.

:math:`\tau` is minus the inverse of the slope, and a span of fewer than four
points fails the bench. The floor of 0.5% (0.16 uA) keeps the fit above the
simulator's tolerance on the 512 uA branch. The approach without overshoot
stops at 5%, because an undershoot under 1% bends its log well before 0.5%.
At tt the turn-off undershoots by 0.16%, and a fit down to 0.5% gave 0.193 ns
against 0.222 ns down to 5%.

The charge of a toggle is taken over one period from :math:`t_e`, on OUTP and
on OUTN alike:

.. math::

   Q_{on} = \int_{t_e}^{t_e + T} \left( i(t) - I_{on} \right) dt, \qquad
   Q_{off} = \int_{t_e}^{t_e + T} \left( i(t) - I_{off} \right) dt

The glitch is the charge less its linear part, that of a single pole of
:math:`\tau` that reaches 50% at the measured delay. Such a pole starts
:math:`\tau \ln 2` before its 50% point, so its charge deficit is the cell
current times :math:`t_d + \tau (1 - \ln 2)`:

.. math::

   G_{on} = Q_{on} + a \left( t_{d,rise} + \tau_{rise} (1 - \ln 2) \right), \qquad
   G_{off} = Q_{off} - a \left( t_{d,fall} + \tau_{fall} (1 - \ln 2) \right)

An exact single pole therefore reads no glitch, and what the glitch holds is
the charge of the switch pair that does not scale with the cell's current.
The model scales the linear part of a binary cell by its current and gives it
the unit's glitch.

The bench fails, with ``error:`` on stderr and exit code 1, when the record is
missing or has a line that can't be read, when a value is not a number, when
OUTP steps by more than 25% away from 32 uA or with the wrong sign, when OUTN
does not step by the same current within 2%, when the levels with unit 0 off
differ by more than 0.1 uA before and after the pulse, when an output is more
than 1.023 uA from its final level one period after its edge, or when the tail
has too few points for a fit. The reader is tested on synthetic records in
``tests/test_response.py``. A delayed single pole of 0.25 ns reads back its
time constant within 1%, its delay within 2 ps, and glitch pulses of -4 to
+5 fC within 0.05 fC.

Results
-------

The figures below come from ``python3 -m maitrim.response`` run by ``signoff
sim`` at tt, slow and fast on 22 December 2026, with a working configuration
that held the library, cell and spice sections of ``signoff/maitrim.toml`` and
this one command bench, so the cell array is its extracted layout and the other
blocks are schematic transistors. In ``signoff/maitrim.toml`` the deck runs
inside the spectrum bench, which prints the same terms for every sample. One
ngspice ran at a time, and each run took 21 to 23 s in all.

=====================  =========  =========  =========
Figure                 tt         slow       fast
=====================  =========  =========  =========
unit_step_ua           32.011     32.052     31.967
OUTP off, uA           480.152    480.775    479.473
delay_rise_ns          0.919      1.183      0.815
delay_fall_ns          1.152      1.389      1.083
settle_tau_rise_ns     0.279      0.264      0.258
settle_tau_fall_ns     0.222      0.261      0.194
Q on, OUTP, fC         -33.91     -42.76     -30.06
Q off, OUTP, fC        +33.45     +42.13     +29.72
Q on, OUTN, fC         +34.01     +42.85     +30.20
Q off, OUTN, fC        -33.53     -42.22     -29.76
glitch_on_fc           -1.76      -2.24      -1.50
glitch_off_fc          -5.60      -4.95      -6.82
ngspice CPU time       18.5 s     17.6 s     17.4 s
=====================  =========  =========  =========

At turn-on, the rising GP0 first pushes the OUTP current down by 18 uA
at tt (14 uA at slow, 22 uA at fast), and the output then overshoots by 8.9%
(3.1% at slow, 17.4% at fast). At turn-off, the rising GN0 makes the same dip
of 14 uA on OUTN, while OUTP falls, recovers part of the way and then settles
with an undershoot of 0.16% (none at slow, 0.9% at fast). One period after
each edge both outputs are within 1 nA of their final levels, and the levels
with unit 0 off agree within 3.3 nA before and after the pulse.

Approximations
--------------

- The response is not a single pole. The overshoot tails at turn-on decay
  with 0.25 to 0.29 ns, while the turn-off approach at tt and fast speeds up
  from 0.25 to 0.32 ns after its 50% point to 0.15 ns near its undershoot.
  The fitted time constant is a compromise over its span, and the glitch
  takes whatever the linear part misses, so the charge of each toggle is kept
  in full.
- The charge is cut off one period after the edge. The record is within 1 nA
  of its final level there, so the dropped tail is far below 0.01 fC.
- Only unit 0 is simulated, in one code state and without mismatch. The other
  units sit elsewhere in the array, with their own extracted S nets and
  output wiring.
- The binary cells are not simulated. The model scales the delayed share of
  their charge from the unit's by their current and gives each pair the
  unit's glitch.
- The other switch gates are held by ideal sources, so the supply and
  coupling disturbance of 36 latch drivers that hold their state at the same
  edge is not in the record.
- The delay runs from the clock at the driver's CLK input. In the DAC the
  clock reaches the drivers through a sg13g2_buf_16 and 100 fF of wire, which
  shifts every edge alike.
- OUTN is given as total charge only, with no fit of its own.
