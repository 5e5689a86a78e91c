Bias mirror and source array
============================

The source array holds 32 unit sources of 32 uA and binary sources of 16, 8, 4,
2 and 1 uA. Every source is a cascoded sg13_hv NMOS built from one finger
(0.33 um wide, 9 um long for the source, 1 um long for the cascode), and three
fingers make 1 uA. The bias mirror copies IREF (32 uA) into the array through a
cascoded diode made of the same fingers, and trims full scale by switching
fingers out of that diode.

Circuits
--------

Source array (``spice/source_array.sp``)
   Each unit is four parts of 24 fingers (8 uA), each part a source and a
   cascode in series, with the four cascode drains joined at the unit's port.
   The layout places the four parts in common centroid. The binary sources are
   made of the same fingers (16 uA is two parts, 8 uA one part, then 12, 6 and
   3 fingers) and sit at the centre, where a 3-finger filler completes their
   slot. The 128 unit parts and the four binary slots form a matrix of 12 by 11
   parts. Dummy rows of full parts lie above and below it, and every row ends in
   a 3-finger dummy. Dummies have gate, drain and source on AVSS.

Bias mirror (``spice/bias_mirror.sp``)
   IREF flows into a cascoded diode of 112 fingers, of which 81 are fixed and
   31 form binary segments of 16, 8, 4, 2 and 1 fingers. A segment whose trim
   bit is high has its source gate pulled to AVSS, and otherwise its gate is
   passed to the diode node. The switches carry no DC current, so the trim
   steps stay exact ratios of finger counts.

   The cascode bias is a replica. A copy of 24 fingers on the diode node sinks
   about 8 uA from an hv PMOS mirror, which feeds a replica of the cascode (24
   fingers, gate and drain tied) above a source-type device of 6 fingers in
   triode. The replica runs at the array's current density, so the drains of
   the array's sources sit at the triode drop, 0.25 to 0.3 V above their
   saturation voltage at every corner. VBN and VCASN leave through short rppd
   links that carry no DC current.

   Each trim bit has a static level shifter: an lv inverter on DVDD, and an hv
   NMOS pair with cross-coupled hv PMOS loads on AVDD. They draw no static
   current.

There is no self-biased loop. IREF sets every current, and the cascode bias
derives from the diode node alone.

Ports
-----

=================  ==============================================================
Port               Function
=================  ==============================================================
AVDD, AVSS         Analog supply, 3.0 to 3.6 V
DVDD, DVSS         Logic supply of the trim inputs, 1.08 to 1.32 V
IREF               Reference input, 32 uA into the pin (diode node, about 1.05 V)
TRIM4 to TRIM0     Full-scale trim code, static, 16 is nominal
VBN                Gate of every array source
VCASN              Gate of every array cascode
D31 to D0          Cascode drain of each unit (array)
DB4 to DB0         Cascode drain of the 16 to 1 uA sources (array)
=================  ==============================================================

Trim law
--------

With code k, the diode holds 112 - k fingers, and at code 16 it holds 96, three
for each microampere of the array. The array current therefore follows

.. math::

   g(k) = \frac{I(k)}{I(16)} = \frac{96}{112 - k}

which gives g(0) = 0.857, g(31) = 1.185 and a largest step of 1/81 (1.23 %)
between codes 30 and 31. A law of the same form with 106 segments has more
margin (0.849 and 1.20), but it needs a segment of 32/90 of a 1 uA source,
which no whole number of equal fingers gives. Within the bounds of g(0) at most
0.86, g(31) at least 1.18 and steps at most 1.5 %, whole fingers allow only 112
segments at three fingers per microampere.

Sizes
-----

The sizes come from the gm/ID tables in ``sizing/tables`` (``make
gmid-tables``).

==================  ===============  ===========================================
Device              Size             Reason
==================  ===============  ===========================================
Source finger       0.33 / 9 um      Three fingers give 8.9 um2 for 1 uA at 0.47 V
                                     overdrive (tt), so sigma(I)/I of one 1 uA
                                     source is about 1.1 %. The width stays at
                                     the 0.3 um model limit or above, and L at 9
                                     um needs no series device.
Cascode finger      0.33 / 1 um      Same width as the source for an exact
                                     ratio, near weak inversion, saturation
                                     voltage 0.11 to 0.18 V.
Triode device       6 fingers        Sets the source drain to 0.57 to 0.73 V.
PMOS mirror         4 / 2 um         About 8 uA at 0.5 V overdrive.
Trim switches       0.3 / 0.45 um    Steer a gate only.
Shifter NMOS        2 / 0.45 um      Four times the current of the PMOS load at
                                     DVDD 1.08 V and AVDD 3.6 V.
Shifter PMOS        0.3 / 2 um       Weak load, flips from a 1.08 V input.
==================  ===============  ===========================================

The gate area of the array, dummies included, is 3822 fingers of 3.3 um2, or
12,613 um2.

Results
-------

The testbench ``benches/bias.sp`` holds every drain at 1.7 V through its own
sense source, takes an operating point at each of the 32 trim codes, reads the
units at code 16, and moves the drain of unit 0 to 1.0, 1.9 and 0.9 V. It then
steps the code 16, 0, 31, 16 every 1.5 us in one transient and compares the
array current 10 ns before each step with the operating point of that code.
The figures below come from ``make bias-sim``, which runs ``signoff sim
signoff/maitrim.toml bias`` at each corner, on the schematic.

=======================  =========  =========  =========  ====================
Figure                   tt         slow       fast       Required
=======================  =========  =========  =========  ====================
gain_low                 0.8572     0.8572     0.8572     at most 0.86
gain_high                1.1851     1.1851     1.1851     at least 1.18
step_max_pct             1.234      1.234      1.234      at most 1.5
step_min_pct             0.901      0.901      0.901      above 0
fs_ua                    1023.5     1023.5     1023.6     1023 within 0.15 %
                                                          (tt), 5 % (corners)
unit_ua                  32.016     32.015     32.018
unit_spread_pct          0          0          0          systematic only
unit_rout_pct            0.058      0.063      0.052      1.0 V to 1.9 V
unit_headroom_pct        0.060      0.064      0.058      0.9 V against 1.7 V
vbn_v                    1.051      1.128      0.969
vcasn_v                  1.502      1.526      1.488
vmid_v                   0.636      0.591      0.706      source drain
ibias_ua                 48.4       48.4       48.4       at most 150
trim_settle_pct          0.14       0.07       0.27       after 1.5 us
gate_area_um2            12613      12613      12613      at most 14,000
=======================  =========  =========  =========  ====================

The untrimmed full scale at code 16 is 0.05 % high at every corner. Most of it
comes from the diode's cascodes, whose drains sit at VBN (about 1.05 V) while
the array's sit at 1.7 V.

VBN carries about 40 pF of array gates and is driven by the diode alone, with a
time constant of about 0.3 us at tt and 0.35 us at fast. A step of one trim code
(1.2 %) is settled far below 0.01 % after 1.5 us, but a jump across the whole
range (code 0 to 31) leaves 0.14 % at tt and up to 0.29 % hot after 1.5 us, so
a trim search that jumps must wait about 4 us.

Crossings
---------

These runs are outside CI. The first three come from ``make bias-crossings``.
The sf, fs and rppd runs used the deck that ``signoff sim`` wrote at tt, with
its model sections changed by hand, since the configuration has no such
corners.

==================================  ========  =========  ========  ===============
Case                                fs_ua     gain_low   vmid_v    trim_settle_pct
==================================  ========  =========  ========  ===============
ss, 105 C, AVDD 3.0 V               1023.4    0.8572     0.730     0.29
ff, -40 C, AVDD 3.6 V               1023.6    0.8572     0.574     0.07
ss, -40 C, DVDD 1.08 V, AVDD 3.6 V  1023.5    0.8572     0.594     0.07
sf, 27 C, 3.3 V                     1023.5    0.8572     0.642     0.14
fs, 27 C, 3.3 V                     1023.5    0.8572     0.630     0.14
tt, rppd wcs                        1023.5    0.8572     0.636     0.14
tt, rppd bcs                        1023.5    0.8572     0.636     0.13
==================================  ========  =========  ========  ===============

The level shifters flip in both directions in the transient of every case,
including the contention case, because the stepped currents match the
operating points.

Matching
--------

A Monte Carlo run of one 1 uA source (three fingers and its cascode) on the
bias mirror, with the kit's mismatch models at tt on every device, gave
sigma(I)/I of 1.05 % over 400 samples (mean 1.0002 uA, range 0.966 to 1.030
uA). The bias mirror's own mismatch is included, so the source alone is a
little better. It was run outside CI with plain ngspice, and every sample
converged.

Start-up
--------

A transient from zero with AVDD, DVDD and IREF ramped together over 10 us (ss,
-40 C, AVDD 3.0 V, rppd wcs, 40 pF on VBN and 5 pF on VCASN) ends at VBN 1.128
V and VCASN 1.526 V, the values of the operating point at the slow corner. It
was run outside CI with plain ngspice.

Design failures
---------------

Trim segments of a fractional finger
   A diode of about 106 segments needs segments of 32/90 of a 1 uA source. The
   trim was moved to 112 segments of one finger each, with three fingers for
   1 uA, which meets every bound with less margin.

Operating point lost with a resistor in the reference path
   The first cascode bias dropped IREF across an rppd resistor between the pin
   and the diode, so that VCASN sat 0.45 V above VBN. With the MOS devices off
   at the start of the operating point, the 32 uA had no path but the resistor,
   and the r3_cmc model went singular. About one sample in ten of a mismatch run
   settled at a false point with VBN near -2 kV, while the nominal runs passed.
   The resistor was replaced by the replica cascode bias, and IREF now enters
   the diode node directly. 300 mismatch samples then converged without a
   failure.

Slow settling through an isolation resistor
   A 3.3 kohm link between the diode node and VBN added its time constant with
   the 40 pF of array gates to that of the diode, and a full-range trim jump
   left 0.54 % after 1.5 us at tt. The link was cut to about 300 ohm, and the
   figure fell to 0.14 %.
