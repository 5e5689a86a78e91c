Switching error of the binary cells
===================================

The full DAC on transistors read a lower SFDR than the model on the same codes,
and the difference grew with the number of cells that switched at one clock
edge. The cause was in the circuit: every binary cell had the unit's switch
pair, so every toggle coupled as much gate charge into the outputs as a unit
toggle, whatever the cell's weight. The binary switches are now scaled with
their current. This page gives the trace, the fix and the figures before and
after.

Record
------

The trace ran the dynamic bench's deck (``benches/dynamic.sp``): the whole DAC
with the encoder in Icarus, trim code 16, tt, no mismatch, and a coherent
full-scale sine of 11 cycles in 128 samples after 4 lead-in samples, once with
RTC on and once with plain thermometer coding. For the trace the deck also
saved the clock at the latch drivers (CLKD), all 74 switch gates, the 37
cascode drains (S), VBN, VCASN and both output voltages. Each sample is the
mean of OUTP less OUTN over the clock period that starts at the CLK falling
edge at the DAC's pin, as the model defines it.

Every figure below is the mean of a period less the settled value at its end
(read over 1 ns that ends 0.2 ns before the next switching edge), in LSB. That
difference holds only the dynamic error of the period, so no model is needed
to read it.

Trace
-----

Against the step alone, the dynamic error fits poorly (0.78 LSB rms left over,
with 0.19 LSB per 10^4 codes squared of step times its magnitude). Against the
toggles of the period it fits within 0.16 LSB rms (extracted array, plain
thermometer coding), with these terms:

==========================================  =============
Term                                        LSB
==========================================  =============
Each code of the step                       -0.091
Each unit turned on (off counts negative)   -0.84
Each binary cell turned on                  -0.67
==========================================  =============

The binary term does not scale with the cell's weight: a 1 uA cell toggling
moves as much charge as a 16 uA cell. The number of switch pairs that are on,
floor(c / 32) plus the number of ones in c mod 32 at code c, is not linear in
the code, so a charge per toggled pair gives an error that follows the first
difference of a nonlinear function of the code. That is the odd error that
grows with the number of cells that switch at once. With an ideal 10-bit tone
and 0.68 LSB taken off for every pair turned on (added for every pair turned
off), the spectrum reads an SFDR of 66.2 dB with its largest spur at bin 63 and
a third harmonic of -75.1 dBc. The transistors read 66.5 dB at bin 63 and
-75.0 dBc.

The other candidates were measured on the same record and ruled out:

- The latch drivers' clock lags CLK by 117.5 ps at every edge, within 0.02 ps
  from 0 to 9 units toggling, so the data does not load the clock.
- The switch gates cross 744 to 745 ps after CLK falling for a unit turning
  off and 757 ps for one turning on, within 1 ps from 1 to 9 units toggling,
  and the 9 gates of one edge cross within 0.9 ps of each other.
- VCASN moves by up to 7.5 mV and VBN by 0.17 mV while 9 units switch, and
  both are back within 0.1 mV 3 ns after the edge, where the output has
  settled.
- The lowest S node stays at 2.15 V or above.

The charge per pair is the gate swing coupled through the switches' gate-drain
overlap into the output. A turn-on raises GP by AVDD before GN falls, which
lifts OUTP by up to 38 mV at a 9-unit step, and the lifted node then returns
the charge through its load within the period. Per turn-on that is about
-13.5 fC of differential charge on the extracted array (0.68 LSB over 20 ns),
about 6.7 fC a switch, which is the overlap of a 10 um switch times 3.3 V.

Fix
---

The binary switch pairs are scaled with their current, so that each pair's
charge is its share of a unit's and the total follows the code
(``spice/switch_pair.sp``). The switches keep the unit's current density, so
their overdrive and the S node stay as they were.

=======  ===========  ===========================
Cell     Switch W     Fingers
=======  ===========  ===========================
Unit     10 um        2 of 5 um
16 uA    5 um         2 of 2.5 um
8 uA     2.5 um       2 of 1.25 um
4 uA     1.26 um      2 of 0.63 um
2 uA     0.62 um      2 of 0.31 um
1 uA     0.31 um      1 of 0.31 um
=======  ===========  ===========================

The 1 uA pair first had two fingers of 0.31 um, the kit's narrowest with
contacts, and so moved twice its share of a unit's charge. It now has one
finger a device, 0.99 of its share. In the cell step deck of the dynamic
bench's run at tt on the decoupled layout (23 December 2026) its turn-on
puts -1.17 fC on OUTP against -38.86 fC for a unit, 0.96 of its share.

Figures before and after
------------------------

The dynamic deck was run with the cell array's schematic both ways (``signoff
sim`` on 23 December 2026, tt, both codings). The mean of a period less its
settled value was fitted as above.

==============================  ================  ================
Schematic array                 Unit-size binary  Scaled binary
                                switches          switches
==============================  ================  ================
SFDR, RTC on / off              63.5 / 63.5 dB    74.0 / 74.1 dB
Third harmonic, RTC on / off    -73.3 / -73.3     -78.7 / -78.7
                                dBc               dBc
Each binary cell turned on      -0.94 LSB         +0.01 LSB
Each unit turned on             -1.13 LSB         -0.09 LSB
Each code of the step           -0.078 LSB        -0.110 LSB
==============================  ================  ================

The same deck on the drawn array with the scaled switches, extracted (``signoff
sim`` on 23 December 2026, tt), reads an SFDR of 71.6 dB with RTC on and 73.7 dB
with plain thermometer coding, against 67.0 and 66.5 dB before. Its fit gives
-0.05 LSB for each binary cell turned on and -0.03 to -0.20 LSB for each unit,
against -0.67 to -0.70 and -0.84 to -1.00 LSB before.

The settled values of these records read 73.8 dB, the limit that the
record's own code rounding sets, so with scaled switches the dynamic error no
longer sets the SFDR of this record. The per-code term grew because the unit's
charge now scales with the code like the rest of the late current.

What remains
------------

With the binary switches scaled, the full DAC's error beyond the model's
single-cell charges still held +0.13 to +0.15 LSB per 10^4 codes squared of
step times its magnitude on the dynamic bench's record: large steps move
their charge 25 to 30 ps earlier than small ones. The clock at the latch
drivers and the gate crossings do not move with the step (above), the loads
are linear within 1e-5 over 0 to 1.1 mA, and holding VCASN or VBN with 1 nF
in the same deck left the term unchanged (-29.7 and -30.6 ps against -30.5 ps
over a step of 273 codes, plain thermometer coding). Its cause is not found,
so the model carries it as a measured term (``doc/model.rst``, step size).

Binary cells in RTZ mode
------------------------

In RTZ mode every cell that is on draws C_A times the swing of its drain A
from its output at the start of each data phase, whatever its weight (design
review, finding 30), since A falls to the RTZ devices' level in every RTZ
phase. That charge follows the code only if each binary cell's drain
capacitance follows its weight, so all three devices of the binary switch
pairs are scaled with the cell's current, down to the narrowest contacted
width (0.31 um), which holds the RTZ devices of bits 0 to 2 and every device of
bits 0 and 1.

The cell step deck in RTZ mode gives each binary cell's whole data-phase
charge on both outputs, its start and its return included, and the spectrum
bench prints how far it lies from its current's share of unit 0's, in LSB of
one thirty-second of unit 0's charge (rtz_binary_error_lsb, the largest of
the five):

==========  ==========================  ==========================
Cell        Switch width over its       Data-phase charge error,
            weight's share of 5 um      LSB
==========  ==========================  ==========================
bit 0       2.0                         -0.022
bit 1       1.0                         -0.034
bit 2       1.0                         -0.042
bit 3       1.0                         -0.007
bit 4       1.0                         +0.045
==========  ==========================  ==========================

These figures are from the cell step deck of the dynamic bench's RTZ run at
tt without mismatch (``signoff sim signoff/dynamic.toml dynamic_rtz_rtc
--corner tt -j 1 --schematic --out build/model_dyn_rtz_rtc``, 23 December
2026). Every binary cell is within 0.05 LSB, under 0.1 LSB, and bit 0's switches,
twice its share, do not show beyond the others. The spectrum bench prints the figure for every mismatch sample. Over
the three samples of ``build/model_spectrum`` (tt, 23 December 2026) the
largest was 0.094, 0.057 and 0.173 LSB, the last bit 3's, so with mismatch a
binary cell can exceed 0.1 LSB.

Solver settings of the dynamic deck
-----------------------------------

With the isolation devices in the circuit, the dynamic deck's former
tolerances (reltol=1e-3 and trtol=7) smeared every large step of the full DAC
over about 1.5 ns, from 1.6 to 3.5 ns after the CLK edge, where unit 0's step
in the cell step deck falls within 0.5 ns. The period means then moved in
proportion to the step, by up to 0.78 LSB against a run at the cell step
deck's reltol=1e-4 and chgtol=1e-13 (tt, RTC on, NRZ, the first 26 samples),
and that was most of the model's error. The deck now integrates at the cell
step deck's settings (``doc/model.rst``, dynamic bench).
