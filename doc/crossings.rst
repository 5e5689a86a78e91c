Corner crossings
================

The analog blocks of Maitrim are signed off in CI at three locked corners. The
slow corner is ss at AVDD 3.0 V, DVDD 1.08 V and -40 C with the resistors,
capacitors and HBTs at wcs, and the fast corner is ff at 3.6 V, 1.32 V and
105 C with them at bcs. Before the corners count as closed, the shortest bench
of each block runs once more, outside CI, at the crossings that the
specification's ranges allow (Maitrim specification, paragraph on the
crossings, and Maitrim architecture, section Corners). Every block works at
every case and meets every limit. The figures come from schematic transistors
with junction areas and estimated wire loads.

============================================  ======  ================================================
Block                                         Bench   Testbench
============================================  ======  ================================================
Latch driver with its switch pair             driver  One latch driver on its switch pair and a
                                                      cascoded 32 uA source, D toggling every cycle at
                                                      50 MS/s
Bias mirror with the source array             bias    Array current at each of the 32 trim codes, the
                                                      units at code 16, one unit's drain moved, and a
                                                      transient of trim steps
Cell array and load resistors at full scale   trim    Code 1023 at each trim code, with the tester's
                                                      load measurement and trim choice
============================================  ======  ================================================

Cases
-----

============  =======  =====  ======  ===========  ==============
Case          Process  AVDD   DVDD    Temperature  rppd, cap, hbt
============  =======  =====  ======  ===========  ==============
slow_hot      ss       3.0 V  1.08 V  105 C        wcs
fast_cold     ff       3.6 V  1.32 V  -40 C        bcs
fast_hot_low  ff       3.0 V  1.08 V  105 C        bcs
sf            sf       3.3 V  1.2 V   27 C         typ
fs            fs       3.3 V  1.2 V   27 C         typ
contention    ss       3.6 V  1.08 V  -40 C        wcs
rppd_wcs      tt       3.3 V  1.2 V   27 C         wcs
rppd_bcs      tt       3.3 V  1.2 V   27 C         bcs
============  =======  =====  ======  ===========  ==============

slow_hot and fast_cold swap the temperatures of the locked slow and fast
corners. fast_hot_low is the fast corner at the low supplies, which the
specification names as fast and hot at low supply. The list in the
architecture's section Corners leaves it out, and the locked fast corner runs
at 3.6 V. The specification's slow and cold case is the locked slow corner
itself, so no case repeats it. contention sets the level shifter pull-downs,
driven from DVDD at 1.08 V at ss, against their PMOS loads on AVDD at 3.6 V.
sf and fs skew NMOS against PMOS at typical supply and temperature, and the two
rppd cases move the passives to either end against typical transistors. The
kit has no sf or fs section for its diodes, so those two cases use the typical
diodes.

Running the crossings
---------------------

Run ``make crossings`` from the project's root. It runs each bench at each
case, one ngspice at a time, with

.. code-block:: sh

   signoff sim crossings/crossings.toml BENCH --corner CASE -j 1 --out build/crossings/BENCH.CASE

and keeps what signoff prints in ``build/crossings/BENCH.CASE.log``. The
configuration ``crossings/crossings.toml`` holds the eight cases as its
corners, the cells, SPICE settings and benches of the sign-off configuration,
and one row for each limit below, so that signoff judges every figure. It must
stay outside ``signoff/``, because CI runs every configuration there and would
then hold every row at these cases. Its cells, settings and benches are copies,
so keep them in step with ``signoff/maitrim.toml``.

The script ``crossings/table.py`` then reads every log and ``values.csv`` and
writes the tables below to ``build/crossings/table.rst``. The target fails when
a run is missing, a run or a row gives no figure, or a binding limit is
missed. The 32 runs take about 50 minutes of one core. The driver takes about
20 s a case, and the bias and trim benches about 50 s, or two to three minutes
in the cold cases, and the step bench three to four minutes.

Limits
------

The limits are the specification's rows and the budgets of the architecture
(Maitrim architecture, section Budgets).

==================================================  =============================================
Figure                                              Source of the limit
==================================================  =============================================
delay_ns, crossing_pct                              The driver's own rows in the sign-off
                                                    configuration, from the latch driver budget
edge_skew_ps                                        Latch driver budget, skew between bits
s_min_v                                             Cascode drain budget
gain_low, gain_high, step_max_pct, step_min_pct     Trim budget. A step above 0 keeps the trim
                                                    monotonic.
fs_ua                                               Untrimmed full-scale budget at the corners,
                                                    1023 uA within 5%
ibias_ua                                            Bias share of the AVDD power budget
fs_trimmed_error_pct, correctable_low_pct,          The specification's rows on full scale after
correctable_high_pct                                trim and on the trim range
fs_untrimmed_error_pct                              The specification's stretch row, which gates
                                                    nothing
rtz_margin_ns, rtz_settle_ns, peak_mv               The RTZ mode's own rows in the sign-off
                                                    configuration
settle_full_ns                                      The NRZ full-scale budget with the isolation
                                                    devices, 10 ns
s_min_v (step)                                      Cascode drain budget, in both modes
==================================================  =============================================

A figure with no limit is recorded for comparison. gate_area_um2 is left
without one because the bench counts the array without its dummy ring, while
the budget of 14,000 um2 includes it. unit_headroom_pct is the loss of a unit's
current when its drain falls from 1.7 V to 0.9 V, the lowest S that the budget
allows, and unit_rout_pct is its gain from 1.0 V to 1.9 V. The driver and bias
decks also print intermediate measures (edge times, the supplies read back and
the settled currents of the trim steps). These stay in each run's log.

Results
-------

Each cell gives the figure and whether it met its limit. These tables are from
the runs of ``make crossings``'s command for each bench and case on 23 December
2026, after the isolation and RTZ devices and the RTZ driver were added, with
the schematic cell array, tabulated by ``crossings/table.py``.

Latch driver and switch pair (driver)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ==============  ==========  ===========  ============  ===========  ===========  ==========  ===========  ===========
Figure         Limit           slow_hot    fast_cold    fast_hot_low  sf           fs           contention  rppd_wcs     rppd_bcs
=============  ==============  ==========  ===========  ============  ===========  ===========  ==========  ===========  ===========
delay_ns       at most 1.5 ns  1.0605 met  0.36118 met  0.6847 met    0.60173 met  0.58324 met  0.8592 met  0.58641 met  0.58641 met
edge_skew_ps   at most 50 ps   21.99 met   12.18 met    18 met        15.03 met    16.74 met    20.2 met    15.81 met    15.81 met
crossing_pct   at least 80 %   97.249 met  96.497 met   97.717 met    97.485 met   96.104 met   94.965 met  96.861 met   96.861 met
s_min_v        at least 0.9 V  1.6664 met  2.3624 met   1.8069 met    1.9758 met   2.0414 met   2.2062 met  2.0088 met   2.0088 met
reset_outp_ua  none            4.1e-07     2.7e-09      3.3e-07       3.2e-08      2.4e-08      6.7e-09     2.8e-08      2.8e-08
settle_ns      none            2.6246      1.5125       2.0549        1.9443       1.8993       2.1861      1.9817       1.8517
avdd_ua        none            4.8778      5.6918       4.9375        5.3462       5.1453       6.2692      5.226        5.226
dvdd_ua        none            1.9569      2.5655       2.1761        2.2257       2.2417       1.9714      2.2332       2.2332
=============  ==============  ==========  ===========  ============  ===========  ===========  ==========  ===========  ===========

Bias mirror and source array (bias)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=================  ======================================  ===========  ===========  ============  ===========  ===========  ===========  ===========  ===========
Figure             Limit                                   slow_hot     fast_cold    fast_hot_low  sf           fs           contention   rppd_wcs     rppd_bcs
=================  ======================================  ===========  ===========  ============  ===========  ===========  ===========  ===========  ===========
gain_low           at most 0.86                            0.85713 met  0.85714 met  0.85713 met   0.85713 met  0.85713 met  0.85714 met  0.85713 met  0.85713 met
gain_high          at least 1.18                           1.1877 met   1.1823 met   1.1871 met    1.1852 met   1.1848 met   1.1832 met   1.185 met    1.185 met
step_max_pct       at most 1.5 %                           1.3085 met   1.297 met    1.2915 met    1.24 met     1.2293 met   1.2498 met   1.2349 met   1.2349 met
step_min_pct       at least 0 %                            0.85514 met  0.83436 met  0.88321 met   0.89669 met  0.88846 met  0.85405 met  0.89273 met  0.89273 met
fs_ua              at least 971.85 and at most 1074.15 uA  1021.27 met  1025.32 met  1021.74 met   1023.1 met   1023.4 met   1024.61 met  1023.25 met  1023.25 met
unit_ua            none                                    31.945       32.074       31.96         32.003       32.013       32.051       32.008       32.008
unit_spread_pct    none                                    1.7e-13      0            1.7e-13       2.5e-13      8.5e-14      0            4.2e-13      4.2e-13
unit_rout_pct      none                                    0.013331     0.015824     0.013862      0.014511     0.014957     0.015003     0.014725     0.014725
unit_headroom_pct  none                                    0.015218     0.015236     0.01485       0.014457     0.01478      0.014565     0.014609     0.014609
vbn_v              none                                    1.0692       0.98102      0.95272       1.0533       0.9958       1.0955       1.0252       1.0252
vcasn_v            none                                    1.5968       1.3437       1.4488        1.4914       1.4204       1.4802       1.4567       1.4567
vmid_v             none                                    0.67331      0.49814      0.6405        0.57683      0.5625       0.52265      0.56988      0.56988
ibias_ua           at most 150 uA                          48.092 met   48.311 met   48.128 met    48.195 met   48.201 met   48.265 met   48.198 met   48.198 met
trim_settle_pct    none                                    0.13441      0.028115     0.13363       0.056643     0.057869     0.027933     0.058469     0.056243
gate_area_um2      none                                    10369        10369        10369         10369        10369        10369        10369        10369
=================  ======================================  ===========  ===========  ============  ===========  ===========  ===========  ===========  ===========

Cell array and loads at full scale (trim)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================  =====================================  ============  ===========  ============  ============  ============  ===========  ============  ============
Figure                  Limit                                  slow_hot      fast_cold    fast_hot_low  sf            fs            contention   rppd_wcs      rppd_bcs
======================  =====================================  ============  ===========  ============  ============  ============  ===========  ============  ============
fs_trimmed_error_pct    at least -1 and at most 1 %            -0.16861 met  0.24108 met  -0.12089 met  0.014549 met  0.044656 met  0.16632 met  0.028993 met  0.029006 met
fs_untrimmed_error_pct  at least -5 and at most 5 % (stretch)  -0.16861 met  0.24108 met  -0.12089 met  0.014549 met  0.044656 met  0.16632 met  0.028993 met  0.029006 met
correctable_low_pct     at most -15 %                          -16.642 met   -16.259 met  -16.6 met     -16.47 met    -16.443 met   -16.326 met  -16.457 met   -16.457 met
correctable_high_pct    at least 15 %                          17.834 met    17.829 met   17.834 met    17.835 met    17.834 met    17.831 met   17.834 met    17.834 met
trim_code               none                                   16            16           16            16            16            16           16            16
trim_readings           none                                   2             2            2             2             2             2            2             2
load_ohm                none                                   276.14        225.99       228.88        250.15        250.15        272.08       273.42        226.89
gain_low                at most 0.86                           0.85713 met   0.85717 met  0.85713 met   0.85713 met   0.85713 met   0.85716 met  0.85713 met   0.85713 met
gain_high               at least 1.18                          1.1877 met    1.1822 met   1.1871 met    1.1852 met    1.1848 met    1.1832 met   1.185 met     1.185 met
======================  =====================================  ============  ===========  ============  ============  ============  ===========  ============  ============

Full DAC in NRZ and RTZ mode, RTZ driver and switch gates (step)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==================  ===============  ==========  ===========  ============  ===========  ===========  ==========  ===========  ===========
Figure              Limit            slow_hot    fast_cold    fast_hot_low  sf           fs           contention  rppd_wcs     rppd_bcs
==================  ===============  ==========  ===========  ============  ===========  ===========  ==========  ===========  ===========
settle_ns           none             5.3013      2.6146       3.9868        3.6685       3.7337       4.3329      3.7348       3.5413
settle_full_ns      at most 10 ns    9.8739 met  6.015 met    8.5764 met    7.5849 met   7.5576 met   7.7866 met  7.6912 met   7.4912 met
rtz_settle_ns       at most 5 ns     3.8999 met  2.5462 met   3.5839 met    3.3035 met   3.3404 met   3.4399 met  3.5089 met   3.1069 met
rtz_margin_ns       at least 0.2 ns  1.3957 met  0.62541 met  1.0174 met    0.90226 met  0.94268 met  1.2383 met  0.94778 met  0.94826 met
rtz_margin_fall_ns  none             1.3957      0.62541      1.0174        0.90226      0.94268      1.2383      0.94778      0.94826
rtz_margin_rise_ns  none             9.1174      9.7258       9.4939        9.5133       9.588        8.9833      9.5113       9.5112
iso_fall_ns         none             0.15142     0.076087     0.12818       0.11063      0.10996      0.12501     0.10241      0.10233
iso_rise_ns         none             3.0015      1.2574       1.9172        1.5834       2.2062       2.0422      1.8986       1.9017
s_min_v             at least 0.9 V   1.3976 met  2.1667 met   1.5746 met    1.7602 met   1.8033 met   1.9802 met  1.7898 met   1.7906 met
peak_nrz_mv         none             3.1571      7.277        4.235         4.8097       5.2203       4.3023      4.8498       5.0795
peak_rtz_mv         none             17.238      36.235       20.262        27.5         23.593       28.682      27.268       23.614
peak_mv             at most 50 mV    17.238 met  36.235 met   20.262 met    27.5 met     23.593 met   28.682 met  27.268 met   23.614 met
==================  ===============  ==========  ===========  ============  ===========  ===========  ==========  ===========  ===========

Findings
--------

No block stops working at a crossing and no limit is missed. Every operating
point of the bias and trim decks converges through ngspice's gmin stepping, as
it does at tt, and the level shifters of the trim bits flip in both directions
in every case, since the stepped currents of the bias bench match the operating
points. The smallest margins are these.

==============================  ======================  ==================================================
Figure                          Worst case              Note
==============================  ======================  ==================================================
gain_high                       1.1822, fast_cold       Lowest margin of the static rows, 0.19% of the limit
settle_full_ns                  9.87 ns, slow_hot       0.13 ns from the 10 ns budget, on the schematic
                                                        array, whose node A is larger than the drawn one's
rtz_margin_ns                   0.63 ns, fast_cold      The RTZ driver's clock is the faster one when cold
rtz_settle_ns                   3.90 ns, slow_hot
peak_mv                         36.2 mV, fast_cold      ISO rises in 1.26 ns there
delay_ns                        1.061 ns, slow_hot      0.23 ns more than at the locked slow corner
step_max_pct                    1.31%, slow_hot
crossing_pct                    95.0%, contention
s_min_v                         1.40 V, slow_hot        Step record, at the start of an RTZ phase
fs_untrimmed_error_pct          +0.24%, fast_cold       -0.17% at slow_hot
==============================  ======================  ==================================================

The step bench at the crossings first read S at 0.86 V at slow_hot, where RZ
rose 1 ns after ISO fell and neither the isolation nor the RTZ devices carried
the cell currents. RZ now rises from the logic as the RTZ phase opens
(``doc/rtz_mode.rst``), and the table above is from that driver.

The driver's own row at the locked slow corner, which is cold, reads 0.83 ns in
the driver bench. At ss the hot end therefore sets the driver's delay, and the
CI rows do not see its worst case. The delay still keeps 0.44 ns of margin.

The ratio of full scale at trim code 31 to code 16 sits at the finger ratio
96/81 (1.1852) at 27 C. It falls below it in every cold case (1.1832 at
contention, 1.1822 at fast_cold) and rises above it in the hot ones (1.1877 at
slow_hot), so temperature moves it far more than process. The bias and trim benches
agree on this to 0.0001. The cold end of the temperature range thus holds the
smallest margin of every limit here.

At fast_cold the drain of the array's source devices (vmid_v) falls to 0.50 V,
below the 0.57 to 0.73 V that the block's own document gives (Bias mirror and
source array, section Sizes). No figure shows a loss from it, since full scale
is 0.23% high and the unit's output resistance and headroom figures stay as in
the other cases. The bench prints no saturation margin of the source devices,
so that margin at fast_cold is not measured.

The untrimmed full scale stays within 0.25% at every case, so the tester's
search keeps trim code 16 after two readings and the trimmed error equals the
untrimmed one. The loads measure 226 ohm at fast_cold to 276 ohm at slow_hot,
and full scale differs by less than 0.0001% between rppd_wcs and rppd_bcs. The
cascoded cells hold their current across the load drop, and the bench reads
the output current through sense sources.
