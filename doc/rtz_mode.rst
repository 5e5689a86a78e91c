Return-to-zero mode
===================

Maitrim has two output modes, chosen by the pin RTZ_EN. In normal (NRZ) mode
each output holds its code for the whole clock period. In return-to-zero (RTZ)
mode every period has an RTZ phase, while CLK is low, in which both outputs
carry no current and the switches move, and a data phase, while CLK is high,
in which the outputs carry the code. Every cell therefore enters each data
phase from the same state whatever the previous code, and the charge that
reaches each output depends on the code of that period alone. This is the
return-to-zero cell of Section III of the paper on the low-cost 14-bit
current-steering DAC with randomized thermometer coding (Fig. 8), with
n-type RTZ devices.

Switch pair
-----------

Each switch pair (``spice/switch_pair.sp``) holds six one-finger sg13_hv NMOS
devices. The switch drain and the isolation device's source share one strip
of diffusion, node A, which has no contact (``doc/layout.rst``).

=========  =====================  ===========  ========  ======================================
Device     Drain, gate, source    Unit         1 uA      Function
=========  =====================  ===========  ========  ======================================
XSP, XSN   A, GP or GN, S         5 / 0.45 um  0.31 um   steer the cell current
XIP, XIN   OUTP or OUTN, ISO, A   5 / 0.45 um  0.31 um   cascode in NRZ mode, cut off in RTZ phase
XRP, XRN   AVDD, RZ, A            2 / 0.45 um  0.31 um   carry the cell current in the RTZ phase
=========  =====================  ===========  ========  ======================================

The binary cells scale all three devices with their current down to the
kit's narrowest contacted width of 0.31 um (b4 2.5 um, b3 1.26 um, b2 0.62 um
for the switch and isolation devices, 1 um and 0.5 um for the RTZ devices of
b4 and b3).

With RTZ_EN low, ISO rests at AVDD and RZ at AVSS. The isolation devices are
cascodes, so the switch gates no longer couple into the outputs: the highest
output in the step record is 4.2 mV above AVDD at tt, against 110 mV without
them. The isolation device sets A (2.15 V at tt, 1.81 V at slow), so the
switch sits near the edge of triode, which is harmless while S stays up.

RTZ driver
----------

The RTZ driver (``spice/rtz_driver.sp``) samples the encoder's rtz_on in a
latch that is transparent while CLK is high, like the master of a latch
driver, and RST_N clears it. A NOR of the held latch and CLK opens the RTZ
phase while CLK is low. The held latch does not move at CLK falling, so the
phase has no glitch at either edge. A level shifter as in the latch driver
and three tapered inverters drive the ISO line.

ISO's two edges are not alike. Its 60 um pull-down takes the line from AVDD
to AVSS in 0.09 ns (10% to 90% at tt, 0.12 ns at slow), so that the isolation
devices are cut off well before any switch gate moves. Its 4 um pull-up is
weak on purpose: ISO rises over 1.6 ns (1.9 ns at slow), because the
isolation devices conduct only once ISO passes A plus a threshold, and until
then the whole swing couples through their overlap into outputs that carry no
current.

RZ is a NAND of the logic's RTZ phase and ISO's own level, which an inverter
with a high threshold (about 2.2 V at tt) and three more stages sense. RZ
therefore rises as the RTZ phase opens, so the cell currents find the RTZ
devices at once, and falls only once ISO has risen to where the isolation
devices conduct, at every corner.

The latch drivers' clock passes three kit delay cells (sg13g2_dlygate4sd3_1)
before its sg13g2_buf_16, in both modes, while the RTZ driver's clock passes
one sg13g2_buf_2. The switch gates therefore move 1.4 ns (tt) after the CLK
falling edge, inside the RTZ phase, instead of racing a line of 74 gates.

Timing
------

===========================  ====================================================
Mode                         Output for a code captured at CLK rising edge k
===========================  ====================================================
NRZ                          moves at the CLK falling edge 1.5 periods later
RTZ                          data phase from CLK rising edge k + 2 to the falling
                             edge after it, zero in the half period before
===========================  ====================================================

RTZ_EN passes both encoder registers beside the code (``doc/encoder.rst``),
so each output period is wholly in one mode and a mode change needs no idle
time. The trim, test mode, linearity and agreement benches run with RTZ_EN
low, since a tester reads DC currents.

Results
-------

The function and step decks change RTZ_EN in the middle of their records and
go on in RTZ mode, so one record gives both modes and shows the mode change.

=====================================  ================  ======  ======  ======
Figure (run)                           Limit             tt      slow    fast
=====================================  ================  ======  ======  ======
rtz_settle_ns (step)                   at most 5 ns      4.90    4.24    4.06
rtz_margin_ns (step)                   at least 0.2 ns   0.94    1.24    0.80
peak_mv, both modes (step)             at most 50 mV     16.8    14.0    18.8
settle_full_ns, NRZ (step)             at most 10 ns     6.19    6.63    6.33
s_min_v, both modes (step)             at least 0.9 V    1.92    1.57    2.27
iso_fall_ns, 10% to 90% (step)                           0.10    0.12    0.10
iso_rise_ns, 10% to 90% (step)                           1.58    1.95    1.42
rtz_total_mw (power)                   at most 7 mW      4.56
=====================================  ================  ======  ======  ======

These figures come from the clean-clone CI run of commit 41789bf (24 December 2026) on the drawn and
extracted cell array with schematic drivers. The step bench's figures are those of ``signoff sim
signoff/maitrim.toml step --corner CORNER`` run before it, to every printed digit.

The margin counts ISO at the cell array's port, the far end of its line, from
its fall through half of AVDD to the first of the 74 switch gates that leaves
its level by 10% of its swing, and from the last gate that has come within 10%
of its final level to ISO's rise through 10% of AVDD. The data phase settles
from ISO's 90% point. Both are read in the full DAC with every driver of the
step record toggling.

Isolation tail
--------------

After a switch turns off, its drain A recharges from the output through the
isolation device in weak inversion, with a current near n Ut C_A / t. The
tail flows as long as the cell stays off, and the output that it came from
misses the same charge when the switch turns on again and discharges A. After
a full-scale step the off side still carries 0.38 uA extra at the end of the
period (tt, schematic array with 5 um devices). The function bench prints the
tail as tail_ua: the sum of both outputs at the reading point of every NRZ
period less their sum before the first code moves a switch, whose operating
point leaves A settled. The model carries the tail into the following periods
(``doc/model.rst``).

Model
-----

The model takes the RTZ mode from the cell step deck run in RTZ mode, with
each cell's charge in a period set by its state in that period alone, and it
carries the isolation tail into the following periods in NRZ mode
(``doc/model.rst``). The spectrum bench judges rtz_sfdr and rtz_rtc_gain with
it. The dynamic benches hold the model to the transistors in NRZ mode in CI.
In RTZ mode they run outside CI (``make dynamic-rtz``), and their first run
missed its rows: the transistors show a third harmonic that the model lacks,
which is not yet traced in the circuit (``signoff/pending``, dynamic-rtz).

Design notes
------------

The first cut missed several budgets. Each was traced to its cause before the
fix. Unless a run folder is named, the figures come from a deck of the DAC top
with every unit and binary input on one PWL source (0 to 1023 and back, in NRZ
and then in RTZ mode), run with the schematic cell array in build/rtz_dev.

* Switch and isolation devices of 10 um left 0.68 uA of isolation tail at the
  end of a full-scale step's period at tt, so the step reached 0.1% about
  10 ns after the edge. Halving both to 5 um, which the isolation device's
  control of A allows, left 0.38 uA.
* With one delay cell in the latch drivers' clock, the first switch gate moved
  0.25 ns after ISO had fallen through AVDD less 0.3 V at tt. Three cells give
  1.0 ns at tt and 0.84 ns at fast.
* With RZ driven from the logic beside ISO, RZ fell 1 ns before ISO reached the
  isolation threshold. The on cells' drains fell to 1.49 V and S with them,
  and the output overshot to 1889 uA when the isolation devices took the
  current. RZ is now driven from ISO's level.
* An 8 um ISO pull-up gave a 1.4 ns rise and lifted both outputs 44 mV above
  AVDD at tt at the start of every data phase. The 4 um pull-up gives 25 mV on
  the schematic array and 16.8 mV on the extracted one.
* RZ first fell 1.6 ns after ISO's 90% point, because the high-threshold
  inverter's 0.31 / 4 um pull-down had to discharge 20 fF, and the data phase
  settled in 4.47, 4.76 and 4.53 ns (tt, slow, fast). A 0.31 / 1 um pull-down
  with a small second stage moved RZ to ISO's 90% point. S then fell to 1.66 V
  at tt while the isolation devices were still only half on, the cascode bias
  was disturbed, and tt settled in 5.00 ns, beyond its limit. The 0.31 / 2 um
  pull-down with the small second stage gives 4.77, 4.36 and 4.12 ns.
* With RZ driven from ISO's level alone, RZ rose 1 ns after ISO fell at the
  slow_hot crossing (ss, 3.0 V, 105 C, schematic array), neither device
  conducted in between, and S fell to 0.86 V against at least 0.9 V. RZ now
  rises from the logic, and S stays at 1.40 V there.
* The function deck's 2 ns step limit read the RTZ data phases up to 0.7 uA
  away from a 0.1 ns limit (code 937 read 1.23 uA high, against 1.03 uA at
  0.1 ns), because a data phase is read only 6 ns after ISO's rise. A PWL
  source on a node of its own puts breakpoints every 0.5 ns through the RTZ
  data phases (``tests/cases/function_steps.sp``), which reads within 0.02 uA
  of the 0.1 ns limit. A PULSE source with the same corners set no
  breakpoints.
* xtrtol=14 on the function deck cut its time steps by a quarter, but the
  co-simulated encoder then skipped and repeated codes (the readings at the
  first 22 periods held 48, 48, 80, 144 uA for codes 32, 48, 64, 80). The decks
  keep xtrtol=7 (``doc/bench_notes.rst``).
