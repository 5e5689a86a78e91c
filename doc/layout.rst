Cell array layout
=================

The cell array holds the 32 unit sources, the binary sources, a ring of dummy
parts and the 37 switch pairs in one layout of 180.2 um by 160.7 um. It is
drawn by a gdstk script (``layout/cell_array.py``), which places and wires
devices that the kit's KLayout PCell draws once for each size. You build it
with ``make layout``, which writes ``build/layout/cell_array.gds`` and the
picture below. Each build runs the PCells in its own scratch folder under
``build/layout/pcells``, which is also their temporary folder, so two builds
may run at once.

.. image:: plots/cell_array_layout.png

Every device size sits in one table at the top of the script. If the binary
widths move, you change that table alone. The script stops if the binary
stack no longer fits a part's height, if the drain tracks of a row need slots
closer than 0.82 um, if a binary pair's RTZ devices reach higher than the unit
pair's, or if the array exceeds 700 devices.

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

The cascode drain of each part drops through a via to its own Metal2 track,
which runs along the part row to the unit's S line. The S lines are 37 Metal4
lines of 0.2 um width at a 4.5 um pitch, which run down over the matrix to the
switch row. Every unit's S line reaches the top part row, so all 32 have the
same length. A binary S line stops at its highest drain.

The tracks of a part row share a few slots, spread evenly over the part's
height, and two tracks in one slot never overlap. The rows hold 6 to 9 slots
at a pitch of 1.48 to 0.92 um. An AVSS shield line on Metal2 runs the length
of the row between every two slots, and a Metal3 AVSS plane covers the row,
with a hole wherever a track climbs to its S line. A Metal4 AVSS shield runs
midway between every two S lines. The Metal2 shields, the plane and the Metal4
shields are tied together by a Via2 and Via3 stack at every crossing, and the
Metal4 shields under the AVSS grid lines are tied to them by Via4. A track
therefore has AVSS on both sides and above, and it crosses another unit's S
line only under the plane. An S line has AVSS on both sides and below.

The switch row lies under the matrix and is described in the next section.

One ThickGateOx region covers the whole array, so no marker edge lies between
devices.

Switch row
----------

Each of the 37 pairs is one strip of diffusion, 3.62 um wide at a 4.5 um pitch,
with five columns 0.83 um apart and four one-finger devices of 0.45 um length
between them:

::

    OUTP | isolation | AP | switch | S | switch | AN | isolation | OUTN

The AP and AN columns have no contact and no metal. Node A is therefore only
the 0.38 um of diffusion between a switch gate and an isolation gate, joined by
a neck of Activ to its RTZ device. The two RTZ devices of a pair are one
two-finger PCell placed 0.54 um above the strip, with AP, AVDD and AN on its
three columns, so its AVDD column lies over S. Each neck is 0.24 um wide and
keeps the 0.07 um poly to Activ space from the gate end caps on both sides. For
a unit pair node A is 2.71 um2 of diffusion, which Magic splits evenly between
the three devices that share it.

The isolation devices stand between the switches and the output columns, and
the output buses run above the RTZ devices, more than 6 um above the unit strips.
The extracted wiring between a unit's switch gate net and OUTP and OUTN is
0.027 fF, against 0.324 fF in the two-finger row, where the buses crossed the
switch fingers.

Every strip starts at the same height, so the 74 switch gates are contacted
alike below their strips, and a straight Metal2 wire of 3.5 um runs from each
contact to its pin at the bottom edge. S climbs to its Metal4 line through a
via stack on the S column, 0.3 um below the top of the strip (in the middle of
the strips under 0.6 um). The horizontal lines of the row are given below, in
um from the strip base at y = -17.19 um.

==========  ========  ===============  ===============================================
Line        Layer     Place (um)       Connects
==========  ========  ===============  ===============================================
ISO         Metal3    -1.45 to -0.35   Isolation gates, contacted below the strips
RZ          Metal3    8.09 to 9.09     RTZ gates, contacted above the RTZ devices
AVDD        Metal2    9.59 to 10.59    RTZ drain columns
OUTP        Metal2    11.19 to 12.59   OUTP columns
OUTN        Metal2    13.19 to 14.59   OUTN columns
==========  ========  ===============  ===============================================

The lines clear the unit pair's RTZ devices, which end at 7.54 um. A binary
pair has a shorter strip and RTZ devices just above it, so its node A stays in
proportion to its current. Its RTZ gates reach the RZ line by a Metal2 riser,
and its RTZ drain and output columns reach the AVDD line and the buses in
Metal1.

The device widths follow ``spice/switch_pair.sp``. The switch and isolation
devices are 5, 2.5, 1.26, 0.62, 0.31 and 0.31 um wide for the unit and the 16
to 1 uA cells, and the RTZ devices 2, 1, 0.5, 0.31, 0.31 and 0.31 um. A unit
strip is therefore 5 um tall and the 1 uA strip 0.31 um.

The capacitances below come from ac probes at 1 MHz on the extracted array of
the full run below, at tt, with unit 0 on OUTP, the binary cells on OUTN, ISO at
AVDD and RZ at 0 V. Node A was probed on the side whose switch is off, where it
is isolated. On the conducting side the probe also sees the S node through the
switch.

==========================  ===========  =================
Node                        Wiring (fF)  Total at the bias
==========================  ===========  =================
A of a unit (XSW0, AN)      0.15         4.2 fF
A of the 16 uA cell (AP)    0.08         2.2 fF
A of the 8 uA cell (AP)     0.04         1.1 fF
A of the 1 uA cell (AP)     0.02         0.44 fF
ISO line                    61           242 fF
RZ line                     60           174 fF
==========================  ===========  =================

The ISO figure is small-signal. A conducting isolation device follows its
gate at the source, so its channel adds little, and an edge on ISO that turns
the devices on or off moves more charge.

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
AVDD                   Metal2    Left end of the AVDD line
ISO                    Metal3    Left end of the ISO line
RZ                     Metal3    Left end of the RZ line
=====================  ========  ===============================================

The switch pairs are ordered from left to right as below, where B4 to B0 are
the 16 to 1 uA cells.

::

    15  23   6   4   7  24  29  14  11  16  13  12  26   2  25   0  20  B3  B4
    B0  B2  B1   1  31  30   5  22  18  27  10  17   8  19   9  21  28   3

Every unit has parts on both sides of the centre, so an S line far from the
centre needs the most track, about four times its distance from the centre. A
search over orders chose this one for the lowest mean plus spread of the
units' S wiring, with no more than nine tracks across any point of a row. All
ten AVSS labels are one port, and the section below says how the DAC connects
them.

Common-centroid assignment
--------------------------

The 16 uA source has one part in the bottom row of the inner matrix and one in
the top row, in slots that mirror each other through the centre. The 4, 2 and
1 uA sources are stacked with shared gates in the slot beside it in the bottom
row, next to the switch row, so that their S lines are short. The 8 uA source
sits in the top row, in the slot that mirrors the stack. Only the 16 uA cell is
in common centroid. A linear gradient of 1% over the matrix height moves the 8
uA cell and the stack by 0.45% each, under 0.04 LSB.

The other 128 slots form 64 pairs, each a slot and its mirror through the
centre of the matrix. Every unit gets two pairs, so its centroid is exactly the
centre, and the script checks this on every build. One pair comes from the top
left and bottom right quadrants and the other from the top right and bottom
left, so that a unit has a part in every quadrant. Units 8, 14, 22, 25, 29 and
31 have one of their pairs in the middle row instead. The pairs near the
centre are matched with pairs far from it, which evens out a quadratic
gradient, and no unit has all four parts in the middle row. The map below
gives the unit number in each slot, with the top row first.

::

    31  29  27  24  19  B3  B4  11   8   4   2   0
    30  26  20  17  13  12  18  16  13  10   5   1
    28  21  16  10   7   5  23  21  19  15   9   3
    25  18  11   6   3   2  27  26  22  17  12   6
    23  15   9   4   1   0  30  28  24  20  14   7
    22  14   8  25  29  31  31  29  25   8  14  22
     7  14  20  24  28  30   0   1   4   9  15  23
     6  12  17  22  26  27   2   3   6  11  18  25
     3   9  15  19  21  23   5   7  10  16  21  28
     1   5  10  13  16  18  12  13  17  20  26  30
     0   2   4   8  11  B4  B*  19  24  27  29  31

B4 and B3 are the 16 and 8 uA sources, and B* is the stack of the 4, 2 and
1 uA sources.

Device count
------------

Magic keeps one transistor for every drawn finger. The extracted netlist holds
590 devices, against the 700 that the full-DAC benches allow.

===========================  ===========  =========
Group                        Drawn        Devices
===========================  ===========  =========
Unit parts                   128 parts    256
Binary sources               6 parts      12
Dummy parts                  50 parts     100
Switch pairs                 37 pairs     222
Total                                     590
===========================  ===========  =========

A switch pair holds six one-finger devices: two switches, two isolation
devices and two RTZ devices. LVS drops the 100 shorted dummies, so it compares
490 devices with the schematic.

Sign-off
--------

The configuration ``signoff/cell_array.toml`` judges the drawn array alone. The
bench ``benches/array.sp`` biases it with the bias mirror at trim code 16 and
loads it with the load resistors. Those two blocks have no layout, and listed
as cells with ``layout = ""`` they made the unit current row fail as met on the
schematic only. They therefore enter every simulation as fixtures through
``[spice] include``, and the row is judged on the extracted array. The bench
runs one operating point for each unit, with that unit alone on OUTP.

The results below come from the last full run, ``signoff run
signoff/cell_array.toml -j 2`` on 23 December 2026, which ran two checks at a
time.

==================  ===================================  ==========
Check               Result                               Time
==================  ===================================  ==========
DRC                 No violation                         15 s
LVS                 490 devices and 82 ports match       4 s
Extraction          5619 fF of wiring, 590 devices       4 s
Unit current, tt    32.009 uA for each of the 32 units
Unit current, slow  32.051 uA for each of the 32 units
Unit current, fast  31.963 uA for each of the 32 units
Unit current row    Met at all three corners             633 s
Planted fault       Caught by LVS                        15 s
Whole run           SIGNOFF PASS                         10 min 48 s
==================  ===================================  ==========

The unit current limits are 30.4 to 33.6 uA.

Run alone with ``signoff run -j 1 signoff/cell_array.toml --only drc``, DRC
takes 18 s on one core. ``signoff extract signoff/cell_array.toml cell_array``
takes about 4 s, and ``make layout`` about 6 s. The wiring grew from 3840 fF
in the earlier layout, mostly between the S nets and their new AVSS shields,
and from 5482 fF in the two-finger switch row, mostly on the ISO and RZ lines.
The unit current row took 187 s on the two-finger row. The 633 s of this run
came with 148 more devices, on a machine shared with other runs.

The row has no mismatch samples, and the extraction keeps no wire resistance,
so every unit prints the same current. The current differs from 32 uA only by
the mirror's own error at each corner.

The planted fault (``tests/faults/binary_drain_to_sb1.patch``) routes the
drain of the 1 uA cascode to the S line of the 2 uA switch. LVS reports the
binary S nets as unmatched.

S net coupling
--------------

Every S node jumps by about 100 mV at a switching edge, and units that switch
together move together, so capacitance between two units' S nets moves their
charge early. ``layout/coupling.py`` reads an extracted netlist and prints the
capacitance between different S nets (S0 to S31 and SB0 to SB4), the largest
pairs, and each S net's wiring capacitance to every other net, with the units
and the binary cells apart. Run it after an extraction:

::

    signoff extract signoff/cell_array.toml cell_array
    build/venv/bin/python layout/coupling.py

It reads ``build/extracted/cell_array.spice`` unless you name another
netlist, and it exits non-zero if the netlist is missing or unreadable or if
an S net has no wiring. ``tests/test_coupling.py`` checks it on a small
netlist with known answers.

The table compares the earlier layout (commit 0a8810e), whose drain tracks
ran side by side on Metal3 at a 0.52 um pitch, with the present one. Both
columns come from ``layout/coupling.py`` on the extracted netlist, run on 23
December 2026, the present one on the netlist of the full run above. The
extraction takes no corner.

==============================  ==========================  ==========================
Figure                          Earlier layout              Present layout
==============================  ==========================  ==========================
S-to-S total                    916.6 fF, 660 capacitors    9.1 fF, 328 capacitors
S-to-S between units            879.5 fF, 492 capacitors    8.8 fF, 298 net pairs
Largest pair                    44.3 fF, S26 to S30         0.09 fF, S8 to S29
Unit S wiring                   39.2 to 109.1 fF            69.5 to 105.4 fF
Unit S wiring spread            69.9 fF                     35.9 fF
Unit S wiring mean              75.1 fF                     83.9 fF
==============================  ==========================  ==========================

The next table gives the S wiring of each binary cell and its ratio per uA to
the mean of the units, which is 2.35 fF/uA before and 2.62 fF/uA now.

======  =====  ====================  ====================
Cell    S net  Earlier layout        Present layout
======  =====  ====================  ====================
16 uA   SB4    26.6 fF, 0.71         25.5 fF, 0.61
8 uA    SB3    15.9 fF, 0.85         21.7 fF, 1.03
4 uA    SB2    17.9 fF, 1.90         4.4 fF, 0.42
2 uA    SB1    17.7 fF, 3.76         4.8 fF, 0.91
1 uA    SB0    15.4 fF, 6.56         6.3 fF, 2.40
======  =====  ====================  ====================

The capacitance that the units' S nets had to each other now goes to AVSS, so
their mean grew by 9 fF. The two-finger switch row gave 15.3 fF between S nets
and a unit mean of 85.4 fF, since its S columns were joined in Metal1 under the
output buses. Their spread comes from the track lengths, since the
S lines are all alike, and with the present switch order it is half the
earlier spread. The stack's S lines end in the bottom part row, which cut the
4, 2 and 1 uA cells to about a third. The 8 and 16 uA lines still reach the top
row and stay near a unit's wiring per uA. The delay of the charge after a
switching edge, which the coupling had moved early, was not measured again on
this layout.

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
serving as both pin and tap, and the present figures from the same check on
the two-finger switch row of commit 63d2007, run on 23 December 2026. The check
was not run again on the present switch row, whose matrix and AVSS grid are
unchanged. The capacitance-only figures
agree within 0.001 uA for both.

======  ========  ================  ================  ==============  ==============
Corner  C (uA)    Earlier RC (uA)   Present RC (uA)   Earlier RC - C  Present RC - C
======  ========  ================  ================  ==============  ==============
tt      1023.314  1018.577          1023.448          -0.463%         +0.013%
slow    1024.613  1019.404          1024.762          -0.509%         +0.015%
fast    1021.886  1017.724          1022.003          -0.407%         +0.011%
======  ========  ================  ================  ==============  ==============

With the bias mirror on the edge pins instead of the tap, the same runs give
-0.049, -0.053 and -0.043%. The tap also makes the result nearly independent
of how the supply reaches the ring. Tt runs of the same testbench on the
layout of commit 0a8810e, with the pin ties of the RC netlist edited by hand,
gave these differences from the capacitance-only figure:

=============================  ===================  ===================
Supply on                      Bias mirror on tap   Bias mirror on pins
=============================  ===================  ===================
All nine edge pins             +0.014%              -0.049%
Two bottom ring corners        +0.015%              -0.174%
Left strap's Metal2 pin alone  +0.015%              -0.336%
=============================  ===================  ===================

What remains with the tap is the tap's 15 uV above the sources' mean and the
24 uV on the bias mirror's line. Each pin and the tap are tied to the node of
Magic's network nearest the label, at most 1.9 um away. The whole check takes
about 2.5 minutes on one core alone, 13 s for each RC extraction and about 8 s
for each operating point. On 23 December 2026, beside other runs, it took 4.7
minutes.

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

The drain tracks of the earlier layout ran side by side on Metal3, 0.24 um
apart, and gave 916.6 fF between S nets, up to 44 fF between two units. The
first shielded cut, with the earlier switch order, stopped because its bottom
row needed more than ten slots. The switch order was changed
as above. Its first DRC run then found every slot off the 5 nm grid, since the
slot pitch is the part's height over the slot count, so the slots now snap to
10 nm and the shield lines midway between them to 5 nm. The same run found
M3.a errors where a unit has two drains in one row and the two holes in the
plane left a sliver of 0.11 um, so such holes are merged. It also found an
M1.d error on the gate contact of the one-finger 1 uA switch, 0.23 um by 0.32
um, so that contact is widened to 0.29 um.

The first LVS run of the present switch row failed on every switch and
isolation device, because the device table still held the 10 um unit switch
while ``spice/switch_pair.sp`` had moved to 5 um. The table now follows the
schematic.

Limits of this cut
------------------

The sign-off extraction keeps capacitance only, so the unit current row does
not see wire resistance. AVSS is the one net where a DC current makes a drop
that matters, and ``make rc-check`` checks it. Nothing checks the routing of
the bias mirror's AVSS to the return tap until the DAC is drawn.

Antenna rules are not run. The switch row has no dummy pairs at its ends.
The A nodes carry no metal, so they have no labels. The extracted netlist names
them after the schematic (``xsw0_ap``, ``xswb4_an``).

The output columns pass under the RZ line and beside the RTZ gate risers. The
extraction gives 2.72 fF from RZ to OUTP and 2.24 fF to OUTN, so an RZ edge of
3.3 V puts about 1.6 fC more on OUTP than on OUTN. ISO couples 3.3 fF to each
output, evenly.

The S lines of the units near the edges of the switch row need the most track,
so the units' S wiring still spreads over 36 fF. The binary cells other than
the 16 uA cell sit off the centre, so a gradient reaches them.
