Latch driver and switch pair
============================

Each of the 37 DAC bits has one latch driver (``spice/latch_driver.sp``) and
one switch pair (``spice/switch_pair.sp``). The latch driver samples its bit
at the falling edge of CLK, shifts it from DVDD to AVDD and drives the two
switch gates so that they cross high. The switch pair steers the current of
one cascoded source to OUTP or OUTN.

Circuit
-------

The latch is a static master-slave flip-flop of minimum sg13_lv devices. The
master is transparent while CLK is high and the slave while CLK is low, so the
output moves only at CLK falling. One local inverter makes the inverted clock,
and CLK itself drives the other transmission gate inputs. A second slave node
(``sc``) carries the complement, taken from the master keeper while CLK is low
and from ``q`` while CLK is high. Both level shifter inputs therefore switch one
gate after the same clock edge, and rising and falling data see the same delay.

RST_N clears both latches asynchronously. The master clears through its
forward NAND, and the slave through the NAND in its feedback loop, so that
``q`` is held low whatever the clock phase and stays low when RST_N is
released. Every node of the latch then has a defined value at the operating
point, provided that RST_N is low there.

The level shifter is a cross-coupled sg13_hv pair with 0.3/0.6 um pull-ups
and 3/0.45 um pull-downs. It draws no static current. The pull-downs see only
DVDD on their gates, so their width is set by the contention case (ss, DVDD
1.08 V, AVDD 3.6 V, -40 C), where they carry 104 uA against 59 uA at mid swing.

Two sg13_hv inverters with a 1.5 um pull-up and a 0.4 um pull-down drive GP
and GN.

===========  =========  ===========================================
Port         Supply     Function
===========  =========  ===========================================
DVDD, DVSS   1.2 V      latch and level shifter inputs
AVDD, AVSS   3.0-3.6 V  level shifter and gate drivers
CLK          DVDD       D is sampled at the falling edge
RST_N        DVDD       low clears to the OUTN state (GP low, GN high)
D            DVDD       high steers the current to OUTP
GP, GN       AVDD       gates of the switch pair
===========  =========  ===========================================

The switch pair is two sg13_hv NMOS switches of 5/0.45 um, one finger each,
on the cascode drain S, with an isolation device between each switch drain
and its output and an RTZ device from AVDD to each switch drain
(``doc/rtz_mode.rst``). In NRZ mode the isolation devices are cascodes with
ISO at AVDD, and they set the switch drains, so the switch that conducts sits
near the edge of triode. The binary cells scale all six devices with their
current.

High crossing
-------------

The switches are NMOS, so S follows the higher gate less one gate-source
voltage. If both gates were low together, S would fall and push the source
and its cascode out of saturation. The gates must therefore cross at 80% of
the AVDD swing or higher, so that one switch always conducts.

This is the low-crossing latch of the paper on the low-cost 14-bit
current-steering DAC with randomized thermometer coding (Section IV.C,
Fig. 9) turned upside down. The cross-coupled level shifter already gives the needed order:
the node pulled down by its NMOS falls early, and the other node rises late
through a weak PMOS. The gate inverters turn the early fall into an early,
fast rise of the gate that turns on. The gate that turns off starts to fall
only when the late node passes the inverter threshold, and its weak pull-down
makes that fall slow.

Results
-------

The figures below come from the driver testbench (``benches/driver.sp``), run
with ``signoff sim signoff/maitrim.toml driver --corner CORNER``. The
testbench feeds CLK, D and RST_N through sg13g2_buf_2 cells, holds RST_N low
through the operating point, toggles D every cycle at 50 MS/s and loads each
gate with 10 fF of estimated wire. The 32 uA source is a cascoded sg13_hv pair
biased from a diode stack. The delay is measured from CLK falling at 50% to
the GP and GN crossing, and the worst of rising and falling D is printed.

================  ======  ======  ======  =============
Figure            tt      slow    fast    Target (slow)
================  ======  ======  ======  =============
delay_ns          0.586   0.834   0.496   at most 1.5
edge_skew_ps      15.8    19.8    13.2    at most 50
crossing_pct      96.9    96.2    97.4    at least 80
s_min_v           2.01    1.69    2.33    at least 0.9
reset_outp_ua     0.000   0.000   0.000
settle_ns         1.92    2.18    1.84
avdd_ua           5.23    4.80    5.87
dvdd_ua           2.23    1.94    2.78
================  ======  ======  ======  =============

The table above is from the run after the isolation and RTZ devices were added to the switch pair (ISO held
at AVDD and RZ at AVSS, as in NRZ mode). The crossing table below was run before that change, on the
two-finger switch pair without them.

``edge_skew_ps`` is the difference between the delays of rising and falling
D. Bits that move in opposite directions at one clock edge are skewed by that
much, and equal drivers with equal loads have no other systematic skew.

The same testbench was also run outside signoff at the crossings of the
specification's ranges. Each run used a copy of the deck that signoff wrote,
with the model corner, temperature and supplies edited, and ngspice with the
start-up file that signoff wrote.

========================================  =====  ========  =====  ======  =====
Case                                      delay  crossing  S min  AVDD    DVDD
                                          (ns)   (%)       (V)    (uA)    (uA)
========================================  =====  ========  =====  ======  =====
ss, -40 C, AVDD 3.6 V, DVDD 1.08 V        0.883  92.6      2.26   6.81    1.97
ss, 105 C, AVDD 3.0 V, DVDD 1.08 V        1.088  95.3      1.80   5.36    1.96
ff, -40 C, AVDD 3.6 V, DVDD 1.32 V        0.382  94.7      2.45   6.27    2.57
sf, 105 C, AVDD 3.0 V, DVDD 1.32 V        0.667  96.6      1.86   5.26    2.55
sf, -40 C, AVDD 3.6 V, DVDD 1.08 V        0.749  94.5      2.35   7.19    2.00
fs, -40 C, AVDD 3.6 V, DVDD 1.08 V        0.628  92.5      2.38   6.39    2.02
========================================  =====  ========  =====  ======  =====

With RST_N low at ss, -40 C, AVDD 3.6 V and DVDD 1.08 V, the driver draws
19 fA from AVDD and 24 pA from DVDD. ``make crossings`` runs the same bench at
the standard set of crossings with the current design, and its figures are in
``doc/crossings.rst``.

Power
-----

The AVDD current is almost all switch gate charge. Each gate is about 35 fF
with its wire and is charged once every two periods when D toggles every
cycle. At that activity 37 drivers draw 0.21 mA from AVDD at tt, above the
0.15 mA that the power budget gives the drivers. The budget holds up to an
average activity of about 70%. The difference is 0.2 mW against a total limit
of 12 mW. A smaller switch would save gate charge only by raising the
overdrive above 0.15 V, so the switch was kept. DVDD stays near 2.2 uA a
driver, or 0.08 mA for all 37.

Design issues
-------------

The first sizing used 0.3/1 um level shifter pull-ups, 4 um pull-downs and
gate inverters of 4 um and 0.6 um. At slow the gates crossed at 99.9% and the
delay was 1.48 ns. The gate turning off waited for the late level shifter node,
which rose slowly because the large inverters loaded it. The crossing only came
when the other gate had fully settled. Gate inverters of 1.5 um and 0.4 um,
pull-downs of 3 um and pull-ups of 0.3/0.6 um, together with the input change
below, brought the delay to 0.86 ns with a 94% crossing. The smaller inverters
also cut the AVDD current at slow from 9.7 to 5.3 uA a driver.

In the same first cut the complement input of the level shifter came from an
inverter on ``q``, one gate later than the true input. Falling D was 250 ps
slower than rising D at slow. The complement slave node ``sc`` removed that
difference, and driving the transmission gates from CLK directly, not through
a second clock inverter, removed one more gate from the path.

Stronger level shifter pull-ups (1/0.45 um against 6 um pull-downs) made the
late node faster but lost the contention with the DVDD-driven pull-downs. At slow the early node then
took 0.9 ns to fall and the delay reached 1.82 ns. Wider gate inverters
(4 um with 3 um) lowered the inverter threshold but loaded the level shifter,
and the delay grew to 1.39 ns.

In the testbench, ngspice does not accept ``v(gp,gn)`` in a ``meas`` and does
not expand ``{vdd}`` inside ``.control``. The gate difference is therefore a
vector made with ``let``, and the supplies are read back from their nodes.

Sizing tables
-------------

Run ``make delay-tables`` to regenerate ``sizing/tables/delay_inverter.csv``
(inverter delay and input capacitance against width and fanout, sg13_lv and
sg13_hv at tt and ss) and ``sizing/tables/delay_switch.csv`` (sg13_hv switch
overdrive against W and L at 32 uA, with the source at 0 V and 1.5 V). The
tables are made by ``sizing/delay.py``, which runs ``sizing/delay.sp`` in
ngspice at each corner and stops on any failed measure.
