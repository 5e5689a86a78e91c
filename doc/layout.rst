Cell array layout
=================

The cell array holds the 32 unit sources, the binary sources, a ring of dummy
parts and the 37 switch pairs in one layout of 180.2 um by 152.5 um. It is
drawn by a gdstk script (``layout/cell_array.py``), which places and wires
devices that the kit's KLayout PCell draws once for each size. You build it
with ``make layout``, which writes ``build/layout/cell_array.gds`` and the
picture below.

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
the VCASN buses a Metal3 strap on the right side. AVSS has Metal2 straps on
both sides and 18 Metal5 lines over the matrix, tied to every row's tap bus.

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

One ThickGateOx region covers the whole array, so no marker edge lies between
devices.

Ports
-----

==================  ===================================  ==========
Check               Result                               Time
==================  ===================================  ==========
DRC                 No violation                         440 s
LVS                 342 devices and 79 ports match       4 s
Extraction          3805 fF of wiring, 516 devices       3 s
Unit current, tt    32.010 uA for each of the 32 units
Unit current, slow  32.052 uA for each of the 32 units
Unit current, fast  31.964 uA for each of the 32 units
Unit current row    Met at all three corners             436 s
Planted fault       Caught by LVS                        8 s
Whole run           SIGNOFF PASS                         7 min 29 s
==================  ===================================  ==========

The unit current limits are 30.4 to 33.6 uA.

Run alone with ``signoff run -j 1 signoff/cell_array.toml --only drc``, DRC
takes 26 s on one core. ``signoff extract signoff/cell_array.toml cell_array``
takes about 4 s, and ``make layout`` about 6 s.

The row has no mismatch samples, and the extraction keeps no wire resistance,
so every unit prints the same current. The current differs from 32 uA only by
the mirror's own error at each corner.

The planted fault (``tests/faults/binary_drain_to_sb1.patch``) routes the
drain of the 1 uA cascode to the S line of the 2 uA switch. LVS reports the
binary S nets as unmatched.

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

Limits of this cut
------------------

The sign-off extraction keeps capacitance only, so the unit current row does
not see the drop on the AVSS, S and output wiring. One tt run of the same bench
with wire resistance extracted (``parasitics = "rc"``, in a separate
configuration) was stopped after 14 of the 32 units, because each operating
point took over a minute with 14,757 resistors. Those units gave 31.858 to
31.860 uA, so they agree within 0.004%, and all lie 0.5% under the
capacitance-only figure. The offset is most likely the drop on AVSS between
the matrix and its one port label, which raises every source by about a
millivolt. Wider AVSS straps would reduce it, and the full-scale trim absorbs
it.

Antenna rules are not run. The switch row has no dummy pairs at its ends.
