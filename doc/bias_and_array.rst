Bias mirror and source array
============================

The source array holds 32 unit sources of 32 uA and binary sources of 16, 8, 4,
2 and 1 uA. Every source is a cascoded sg13_hv NMOS pair, and the array is built
from parts of 8 uA, each one wide finger (7.92 um by 9 um for the source, 7.92 um
by 1 um for the cascode). The bias mirror copies IREF (32 uA) into the array
through a cascoded diode made the same way, and trims full scale by switching
segments out of that diode.

Circuits
--------

Source array (``spice/source_array.sp``)
   Each unit is four parts of 8 uA, each part a source and a cascode in
   series, with the four cascode drains joined at the unit's port. The layout
   places the four parts in common centroid. The binary sources of 16 and 8 uA
   are two parts and one part, and those of 4, 2 and 1 uA are single fingers
   of 4.07, 2.11 and 1.11 um. They sit at the centre of the matrix. The
   dummy ring exists only in the layout (``doc/layout.rst``), since LVS drops
   shorted dummies and the simulation would only pay for them.

   A part is one finger so that the extracted array, which keeps one
   transistor for every drawn finger, holds one device a part. The first cut
   built every part from 24 fingers of 0.33 um, which would have extracted to
   about 7,100 devices.

Bias mirror (``spice/bias_mirror.sp``)
   IREF flows into a cascoded diode that counts in 24ths of a part, 112 at
   most. 81 are fixed, in three fingers of 27, and 31 form binary segments of
   16, 8, 4, 2 and 1. A segment whose trim bit is high has its source gate
   pulled to AVSS, and otherwise its gate is passed to the diode node. The
   switches carry no DC current, so the trim steps stay ratios of widths.

   The cascode bias is a replica. A copy of one part on the diode node sinks
   about 9 uA from an hv PMOS mirror, which feeds a replica of the cascode (one
   part, gate and drain tied) above a source of a quarter part in triode. The replica runs at the array's current density, so the drains of
   the array's sources sit at the triode drop, 0.19 to 0.26 V above their
   saturation voltage. An operating point of the trim deck's circuit at
   code 1023 and trim code 16 (schematic array, ``signoff sim`` at each
   corner on 23 December 2026) gave a source VDS of 0.574, 0.522 and 0.648 V
   against a VDSAT of 0.353, 0.329 and 0.392 V at tt, slow and fast, so the
   margin is 0.220, 0.194 and 0.256 V. The switches keep 0.67 V or more
   (VDS 0.861 V against 0.144 V at slow). VBN and VCASN leave through short rppd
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

With code k, the diode holds 112 - k 24ths of a part, and at code 16 it holds
96, four parts, against the array's 131.875 parts. The array current therefore
follows

.. math::

   g(k) = \frac{I(k)}{I(16)} = \frac{96}{112 - k}

which gives g(0) = 0.857, g(31) = 1.185 and a largest step of 1/81 (1.23 %)
between codes 30 and 31. The law holds only while each segment carries its
share of the diode current. A narrow finger carries less current for its width
than a 7.92 um one, by 3 % at 3.96 um and 12 % near 1 um at the array's gate
voltage (``sizing/tables/width_hv_nmos_tt.csv``, written by ``sizing/width.py``
from an ngspice sweep). Every width below 7.92 um, in the diode and in the
binary sources, is therefore widened until its current is its nominal share at
tt. The fixed diode fingers are 8.88 um where 8.91 um is nominal.

Sizes
-----

The sizes come from the gm/ID tables in ``sizing/tables`` (``make
gmid-tables``).

==================  ===============  ===========================================
Device              Size             Reason
==================  ===============  ===========================================
Source part         7.92 / 9 um      8 uA at 0.47 V overdrive (tt). The 1 uA
                                     source, 1.11 / 9 um, has 10 um2, so its
                                     sigma(I)/I is about 1.1 %. L at 9 um needs
                                     no series device.
Cascode part        7.92 / 1 um      Same width as the source, near weak
                                     inversion, saturation voltage 0.11 to
                                     0.18 V.
Triode source       2.11 / 9 um      A quarter part. Sets the source drain to
                                     0.52 to 0.64 V.
PMOS mirror         4 / 2 um         About 9 uA at 0.5 V overdrive.
Trim switches       0.3 / 0.45 um    Steer a gate only.
Shifter NMOS        2 / 0.45 um      Four times the current of the PMOS load at
                                     DVDD 1.08 V and AVDD 3.6 V.
Shifter PMOS        0.3 / 2 um       Weak load, flips from a 1.08 V input.
==================  ===============  ===========================================

The gate area of the array without its dummy ring is 10,369 um2, and the
layout's ring of 50 dummy parts adds 3,960 um2. That is 14,329 um2 in all, 2 %
over the plan's 14,000 um2, whose reason was the load on VBN. The dummy gates
sit on AVSS, so VBN sees only the 10,369 um2.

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
gain_low                 0.8571     0.8571     0.8571     at most 0.86
gain_high                1.1850     1.1832     1.1871     at least 1.18
step_max_pct             1.235      1.250      1.292      at most 1.5
step_min_pct             0.893      0.854      0.883      above 0
fs_ua                    1023.2     1024.6     1021.8     1023 within 0.15 %
                                                          (tt), 5 % (corners)
unit_ua                  32.008     32.051     31.960
unit_spread_pct          0          0          0          systematic only
unit_rout_pct            0.015      0.015      0.014      1.0 V to 1.9 V
unit_headroom_pct        0.015      0.015      0.015      0.9 V against 1.7 V
vbn_v                    1.025      1.096      0.953
vcasn_v                  1.457      1.479      1.451
vmid_v                   0.570      0.521      0.642      source drain
ibias_ua                 48.2       48.2       48.2       at most 150
trim_settle_pct          0.057      0.028      0.133      after 1.5 us
gate_area_um2            10369      10369      10369      at most 14,000
=======================  =========  =========  =========  ====================

The untrimmed full scale at code 16 is 0.02 % high at tt. It moves by 0.15 %
at slow and -0.12 % at fast, since the narrow-finger correction of the small
trim segments holds exactly only at tt.

VBN carries about 40 pF of array gates and is driven by the diode alone, with a
time constant of about 0.3 us at tt and 0.35 us at fast. A step of one trim code
(1.2 %) is settled far below 0.01 % after 1.5 us, but a jump across the whole
range (code 0 to 31) leaves 0.14 % at tt and up to 0.29 % hot after 1.5 us, so
a trim search that jumps must wait about 4 us.

Crossings
---------

The crossings of process, supply and temperature are run by ``make
crossings`` outside CI, and their figures are in ``doc/crossings.rst``.

Matching
--------

The mismatch of every unit and binary source is measured on the whole array by
the linearity bench (``doc/linearity.rst``). A Monte Carlo run of the first
cut's 1 uA source (three 0.33 um fingers) gave sigma(I)/I of 1.05 % over 400
samples. It has not been repeated on the single 1.11 um finger.

Start-up
--------

On the first cut's diode of 0.33 um fingers, a transient from zero with AVDD, DVDD and IREF ramped together over 10 us (ss,
-40 C, AVDD 3.0 V, rppd wcs, 40 pF on VBN and 5 pF on VCASN) ends at VBN 1.128
V and VCASN 1.526 V, the values of the operating point at the slow corner. It
was run outside CI with plain ngspice and has not been repeated on the wide
fingers.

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
