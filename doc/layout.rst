Cell array layout
=================

The cell array holds the 32 unit sources, the binary sources, a ring of dummy
parts and the 37 switch pairs in one layout of 180.2 um by 152.5 um. It is
drawn by a gdstk script (``layout/cell_array.py``), which places and wires
devices that the kit's KLayout PCell draws once for each size. You build it
with ``make layout``, which writes ``build/layout/cell_array.gds`` and the
picture below. Each build runs the PCells in its own scratch folder under
``build/layout/pcells``, which is also their temporary folder, so two builds
may run at once.

.. image:: plots/cell_array_layout.png

Every device size sits in one table at the top of the script. If the binary
widths move, you change that table alone. The script stops if the binary
stack no longer fits a part's height or if the array exceeds 700 devices.

Floorplan
---------

The sources and cascodes form a matrix of 14 by 13 part slots at a pitch of
12.0 um by 10.8 um. The inner 12 by 11 slots hold the 128 unit parts and the
binary sources, and the outer ring holds 50 dummy parts. A part is a source
(7.92 um by 9 um) and its cascode (7.92 um by 1 um) on one diffusion, so the
mid node is the shared diffusion between the two gates. The source gate is
contacted above the part and the cascode gate below it.

Each slot row has three horizontal buses. VBN runs on Metal2 above the parts
and VCASN on Metal2 below them, and a substrate tap strip with a Metal2 AVSS
bus runs under the row. The VBN buses meet a Metal3 strap on the left side and
the VCASN buses a Metal3 strap on the right side. AVSS has straps on both
sides, stacked from Metal2 to Metal5, and 18 Metal5 lines over the matrix,
tied to every row's tap bus. The lines end on Metal5 bars above the matrix and
over the switch row, which close a Metal5 ring with the side straps.

The cascode drain of each part climbs to its own Metal3 track over the part
row. The track runs to the unit's S line, one of 37 Metal4 lines at a 4.5 um
pitch that run down over the matrix to the switch row. Every S line has the
same length, from the top row to its switch pair.

The switch row lies under the matrix. A pair is one diffusion with S, OUTP, S,
OUTN and S contacts, so it holds four fingers of 5 um by 0.45 um. OUTP and OUTN
are Metal2 buses of 1.4 um width across the row. Each device's two fingers are
joined by a poly bar below the diffusion, and a straight Metal2 gate wire of
3.5 um runs from there to the pin at the bottom edge. All 74 gate wires are the
same shape.

The binary pairs have the same shape with narrower fingers: 2.5, 1.25 and
0.63 um for the 16, 8 and 4 uA cells, and 0.31 um for the 2 and 1 uA cells,
all at 0.45 um length. Their drain contacts reach up in Metal1 to the OUTP and
OUTN bus vias, and their S join sits above the OUTN bus, so every pair meets the
buses and its S line at the same places. The reason for the scaling is in
``doc/switching_trace.rst``.

One ThickGateOx region covers the whole array, so no marker edge lies between
devices.

Ports
-----

=====================  ========  ===============================================
Port                   Label on  Place
=====================  ========  ===============================================
VBN                    Metal3    Left strap, bottom end
VCASN                  Metal3    Right strap, bottom end
AVSS (pins)            Metal2    Left strap, bottom end
AVSS (pins)            Metal5    Both side straps, bottom, middle and top
AVSS (pins)            Metal5    Middle of the top and bottom bars
AVSS (return tap)      Metal5    Grid line at (86.25, 63.35) um, matrix centre
GP31 to GP0            Metal2    Gate wire ends at the bottom edge
GN31 to GN0            Metal2    Gate wire ends at the bottom edge
GPB4 to GPB0           Metal2    Gate wire ends at the bottom edge
GNB4 to GNB0           Metal2    Gate wire ends at the bottom edge
OUTP, OUTN             Metal2    Left end of the output buses
=====================  ========  ===============================================

The switch pairs are ordered, from left to right, as units 31 to 16, the
binary cells 4 to 0, and units 15 to 0. All ten AVSS labels are one port, and
the section below says how the DAC connects them.

Common-centroid assignment
--------------------------

The binary sources sit in the middle row of the inner matrix. The 16 uA source
has its two parts in columns 4 and 7, which are symmetric about the centre, the
8 uA source is in column 5, and column 6 holds the 4, 2 and 1 uA sources
stacked in one slot with shared gates. The binary cells are not in common
centroid.

The other 128 slots form 64 pairs, each a slot and its mirror through the
centre of the matrix. Every unit gets two pairs, so its centroid is exactly the
centre, and the script checks this on every build. One pair comes from the top
left and bottom right quadrants and the other from the top right and bottom
left, so that a unit has a part in every quadrant. Units 13, 21, 22 and 27
have one of their pairs in the middle row instead. The pairs near the centre
are matched with pairs far from it, which evens out a quadratic gradient, and
no unit has all four parts in the middle row. The map below gives the unit number
in each slot, with the top row first.

::

    31  29  27  24  19  18  12  11   8   4   2   0
    30  26  20  16  12  11  19  17  14  10   5   1
    28  21  15   9   7   5  25  23  20  16   9   3
    25  17  10   6   3   2  29  28  24  18  13   6
    23  14   8   4   1   0  31  30  26  22  15   7
    22  13  21  27  B4  B3  B*  B4  27  21  13  22
     7  15  22  26  30  31   0   1   4   8  14  23
     6  13  18  24  28  29   2   3   6  10  17  25
     3   9  16  20  23  25   5   7   9  15  21  28
     1   5  10  14  17  19  11  12  16  20  26  30
     0   2   4   8  11  12  18  19  24  27  29  31

B4 and B3 are the 16 and 8 uA sources, and B* is the stack of the 4, 2 and
1 uA sources.

Device count
------------

Magic keeps one transistor for every drawn finger. The extracted netlist holds
516 devices, against the 700 that the full-DAC benches allow.

===========================  ===========  =========
Group                        Drawn        Devices
===========================  ===========  =========
Unit parts                   128 parts    256
Binary sources               6 parts      12
Dummy parts                  50 parts     100
Switch pairs                 37 pairs     148
Total                                     516
===========================  ===========  =========

LVS merges the two fingers of each switch and drops the 100 shorted dummies,
so it compares 342 devices with the schematic.

Sign-off
--------

The configuration ``signoff/cell_array.toml`` judges the drawn array alone. The
bench ``benches/array.sp`` biases it with the bias mirror at trim code 16 and
loads it with the load resistors. Those two blocks have no layout, and listed
as cells with ``layout = ""`` they made the unit current row fail as met on the
schematic only. They therefore enter every simulation as fixtures through
``[spice] include``, and the row is judged on the extracted array. The bench
runs one operating point for each unit, with that unit alone on OUTP.

The results below come from the last full run, ``signoff run -j 1
signoff/cell_array.toml``. With ``-j 1`` the checks share one core, so the DRC
time of that run includes waiting for the simulations.

==================  ===================================  ==========
Check               Result                               Time
==================  ===================================  ==========
DRC                 No violation                         402 s
LVS                 342 devices and 79 ports match       3 s
Extraction          3840 fF of wiring, 516 devices       3 s
Unit current, tt    32.010 uA for each of the 32 units
Unit current, slow  32.052 uA for each of the 32 units
Unit current, fast  31.964 uA for each of the 32 units
Unit current row    Met at all three corners             396 s
Planted fault       Caught by LVS                        8 s
Whole run           SIGNOFF PASS                         6 min 50 s
==================  ===================================  ==========

The unit current limits are 30.4 to 33.6 uA.

Run alone with ``signoff run -j 1 signoff/cell_array.toml --only drc``, DRC
takes 18 s on one core. ``signoff extract signoff/cell_array.toml cell_array``
takes about 4 s, and ``make layout`` about 4 s.

The row has no mismatch samples, and the extraction keeps no wire resistance,
so every unit prints the same current. The current differs from 32 uA only by
the mirror's own error at each corner.

The planted fault (``tests/faults/binary_drain_to_sb1.patch``) routes the
drain of the 1 uA cascode to the S line of the 2 uA switch. LVS reports the
binary S nets as unmatched.

AVSS return
-----------

The array returns 1.055 mA to AVSS. The current leaves each part's source
through its row's tap strip and Metal2 bus, climbs to the Metal5 grid and
reaches the ring, where the DAC's analog ground meets it at the edge pins.
Connect the DAC's AVSS to every edge pin.

The bias mirror's diode sets VBN from its own source, so it must see the
ground of the array's sources and not the ground at the pins. The return tap,
one more AVSS label, lies on the grid line nearest the centre of the matrix,
on the middle row's tap bus. Route the bias mirror's AVSS from this label
alone, on a line of its own that joins no other AVSS wire. The bias mirror
returns 48 uA through that line, so each ohm of it raises the diode by 48 uV,
which is 0.022% of full scale. Keep the line under 0.5 ohm, the value that the
check below assumes. The port lists of the cell array and the bias mirror are
unchanged, since the tap belongs to the AVSS port and the split is a rule of
the DAC's routing.

In the earlier cut one AVSS label, at the bottom of the left Metal2 strap,
took the whole current, and the bias mirror sat on it. An RC operating point
of that layout put the sources 1.03 mV above the label, while they differed
from each other by only about 10 uV. The drop therefore lay almost wholly in
the strap near the label, where the current crowded into one point. The ring
and its pins lower the sources' rise to 0.13 mV, and the tap removes most of
the rest.

Checking the return
~~~~~~~~~~~~~~~~~~~

Sign-off extracts capacitance only, so the return is checked outside CI by

::

    make rc-check

It builds the layout and runs one operating point at code 1023 at tt, slow
and fast, once on the array extracted with wire resistance and once on the
capacitance-only extraction that sign-off simulates. The configuration is
``layout/rc_check.toml`` and the testbench ``benches/rc_check.sp``. Units 0 to
30 and every binary cell are on OUTP, the bias mirror is at trim code 16, and
the reference is an ideal 32 uA source. In the RC run, Magic's whole AVSS
resistor network replaces the reduced one that signoff writes, so that every
node keeps its place. Each edge pin is tied to the supply by 1 mohm, as a ring
of the DAC would tie it, and the bias mirror's AVSS reaches the node nearest
the tap through 0.5 ohm. The difference between the two runs must stay under
0.1% of full scale (1.023 uA). The check also prints the potentials of the tap
and of the sources' mean, and the full scale with the bias mirror moved to the
edge pins.

The table gives full scale at each corner. The earlier figures come from
``make rc-check`` on the layout of commit aebe3a5, with its one AVSS label
serving as both pin and tap, and the new figures from ``make rc-check`` on the
present layout. The capacitance-only figures are the same for both.

======  ========  ================  ================  ==============  ==============
Corner  C (uA)    Earlier RC (uA)   Present RC (uA)   Earlier RC - C  Present RC - C
======  ========  ================  ================  ==============  ==============
tt      1023.314  1018.577          1023.456          -0.463%         +0.014%
slow    1024.613  1019.404          1024.770          -0.509%         +0.015%
fast    1021.887  1017.724          1022.011          -0.407%         +0.012%
======  ========  ================  ================  ==============  ==============

With the bias mirror on the edge pins instead of the tap, the same runs give
-0.049, -0.054 and -0.044%. The tap also makes the result nearly independent
of how the supply reaches the ring. Tt runs of the same testbench, with the pin
ties of the RC netlist edited by hand, gave these differences from the
capacitance-only figure:

=============================  ===================  ===================
Supply on                      Bias mirror on tap   Bias mirror on pins
=============================  ===================  ===================
All nine edge pins             +0.014%              -0.049%
Two bottom ring corners        +0.015%              -0.174%
Left strap's Metal2 pin alone  +0.015%              -0.336%
=============================  ===================  ===================

What remains with the tap is the tap's 17 uV above the sources' mean and the
24 uV on the bias mirror's line. Each pin and the tap are tied to the node of
Magic's network nearest the label, at most 1.9 um away. The whole check takes
about 2.5 minutes on one core: 13 s for each RC extraction and about 8 s for
each operating point.

Failures met
------------

The first bench run stopped in ngspice at an unknown subcircuit, bias_mirror,
because the configuration supplied only the cell array. Listing the bias
mirror and the load resistors as cells with no layout fixed the simulation,
but then the unit current row failed as met on the schematic only, because a
block with no layout holds a row only on its schematic. Both blocks now enter
as spice includes, as fixtures of the bench.

The first DRC run found 171 M2.d and 37 M3.d errors. The via pads of 0.29 um
square are under the minimum area of 0.144 um2, so the inner pads of every via
stack were lengthened to 0.52 um. The same run found 56 V1.b and 26 V2.b
errors at the strap vias, whose 0.40 um pitch left 0.21 um between vias
against a rule of 0.22 um. They now sit at a 0.45 um pitch.

Three M2.c1 errors appeared after the gaps in the binary stack shrank from
0.30 um to 0.25 um, which was done to leave room for wider binary devices. The
VBN vias of the stack followed its lower top and slid off the VBN bus. The
binary gates are now contacted at the same height as every other part, with
the poly run up from the stack.

The first full run started the three corner simulations at once. Running with
``-j 1`` keeps one ngspice at a time on the shared machine.

Two layout builds at once failed in 6 of 20 builds, run as ten pairs, mostly
with FileNotFoundError on ``via_stack_code_pre.py`` in ``/tmp``. The kit's
PCell library writes and deletes that fixed file in the temporary folder.
Each build now runs its PCells in a scratch folder of its own, set as their
TMPDIR, and writes the GDS and the picture under private names before moving
them into place. Ten pairs then all succeeded.

The first RC operating point at fast stopped with a singular matrix under KLU,
and Sparse took 69 s to solve it. A 1 Tohm shunt on every node (``rshunt``)
lets KLU solve it, with the same current within 0.01 uA. KLU still found no
operating point for one of the hand-edited cases above, so the check reruns
any such point with Sparse, which takes about 70 s.

Limits of this cut
------------------

The sign-off extraction keeps capacitance only, so the unit current row does
not see wire resistance. AVSS is the one net where a DC current makes a drop
that matters, and ``make rc-check`` checks it. Nothing checks the routing of
the bias mirror's AVSS to the return tap until the DAC is drawn.

Antenna rules are not run. The switch row has no dummy pairs at its ends.
