Encoder layout flow
===================

The RTC encoder (``rtl/rtc_encoder.sv``, top ``rtc_encoder`` at its default
N = 32) is taken from SystemVerilog to a routed layout by the stock
OpenROAD-flow-scripts (ORFS) Makefile on the ihp-sg13g2 platform. Yosys reads
the RTL through its built-in ``read_slang``, and OpenROAD places, builds the
clock tree, repairs timing at the slow and fast corners, routes and extracts.
The project keeps only the configuration. The kit and ORFS are read where
they are installed, and every result lands in ``build/flow``.

Running the flow
----------------

You run the flow with ``make flow``, which empties the work folder and calls
``flow/run.py flow``. ``make -s flow-bench`` is what the sign-off bench calls.
It also runs the whole flow afresh, every time, and then measures the routed
layout and prints its figures. Results left on disk are never reused, because
ORFS writes ``6_final.odb`` and ``6_final.spef`` before its last report step
ends, and a change of tool or environment leaves no newer file behind. Each
step of the flow is echoed as it starts, and the full output goes to
``build/flow/flow.log``. ORFS runs with ``NUM_CORES=2``.

After the run, the bench requires every output that it reads or that marks the
end of the flow to exist and to be newer than the start of the run:
``6_final.odb``, ``6_final.spef`` and ``6_final.gds`` among the results,
``5_route_drc.rpt``, ``drt_antennas.log`` and ``6_finish.rpt`` among the
reports, and the logs ``5_2_route.log`` and ``6_report.log``.

==========================  ===================================================
File                        Contents
==========================  ===================================================
``flow/config.mk``          ORFS design configuration
``flow/constraint.sdc``     clock, derate and port constraints
``flow/post_cts.tcl``       timing repair after the clock tree
``flow/tracks.tcl``         routing tracks (``MAKE_TRACKS``)
``flow/fastroute.tcl``      global routing layers (``FASTROUTE_TCL``)
``flow/slack.tcl``          slack and limit checks of the routed layout at one corner
``flow/run.py``             runs ORFS, reads its reports and prints the figures
``tests/test_flow.py``      tests of the report parsers on small made-up reports
==========================  ===================================================

The layout is ``6_final.odb`` and ``6_final.gds`` in
``build/flow/results/ihp-sg13g2/rtc_encoder/base``. The reports and logs of
each step are in the matching ``reports`` and ``logs`` folders, and the timing
report of each corner is ``build/flow/slack_slow.log`` or ``slack_fast.log``.

Flow settings
-------------

Most settings are the platform's. The ones below are the project's own, and
several of them work round traps that this flow met on this kit.

==============================  ==========================  ====================================================
Variable                        Value                       Reason
==============================  ==========================  ====================================================
``CORNERS``                     slow fast                   repair setup and hold at both corners, not one
``SLOW_LIB_FILES``              slow 1.08 V 125 C Liberty   from the kit's ``sg13g2_stdcell/lib``
``FAST_LIB_FILES``              fast 1.32 V -40 C Liberty   from the kit's ``sg13g2_stdcell/lib``
``HOLD_SLACK_MARGIN``           0.1 ns                      room for the step from estimated to routed wires
``CORE_UTILIZATION``            40 %                        room for repair buffers, placement density 0.60
``CTS_CLUSTER_SIZE``            8                           Liberty's fanout limit of 8 binds the tree too
``CTS_BUF_DISTANCE``            50 um                       keeps every tree buffer within the fanout limit
``SKIP_CTS_REPAIR_TIMING``      1                           repair runs in ``POST_CTS_TCL`` instead
``POST_CTS_TCL``                ``flow/post_cts.tcl``       re-reads the SDC with the tree built, then repairs
``MAKE_TRACKS``                 ``flow/tracks.tcl``         0.48 um in x and 0.42 um in y on Metal1 to Metal5
``FASTROUTE_TCL``               ``flow/fastroute.tcl``      layer adjustment 0.3 on Metal2 to Metal5
``FILL_CELLS``                  fill_1, fill_2              no decaps
``SYNTH_HDL_FRONTEND``          slang                       the RTL is SystemVerilog
==============================  ==========================  ====================================================

The port delays count from the mean clock arrival at the registers (see
below), which is known only once the tree is built. The stock repair after
clock tree synthesis would still see the delays of the ideal clock, so it is
skipped, and ``flow/post_cts.tcl`` sets ``clock_tree_built``, reads the SDC
again, repairs setup and hold and legalizes. ORFS has unset ``SDC_FILE`` by
then, so the path is passed as ``ENCODER_SDC_FILE``.

The clock tree is an H-tree of four levels over 16 clusters of registers. At a
buffer distance of 100 um its inner branches are shorter than the distance and
get no buffer, so the root buffer drives all 16 leaf buffers against Liberty's
limit of 8. At 50 um the root drives 4 buffers, each of them drives 4 leaf
buffers, and each leaf drives 5 of the 80 registers, 21 buffers in three
stages.

The platform's own tracks do not fall on the cells' pin grid. With the tracks
of ``flow/tracks.tcl`` and the lower global routing capacity, detailed routing
ends clean after four iterations. ORFS places fill after detailed routing, and
the decap cells carry wide Metal1 shapes, so only the plain fill cells are
used.

Constraints
-----------

The SDC sources the sign-off tool's ``/opt/signoff/sdc.tcl`` for
``at_mean_arrival``. Before the tree this gives ``-clock clk``. After it, it
adds a ``-reference_pin`` on the register nearest the mean clock arrival, so
that every port delay counts from the clock as the registers see it. The
ports are named as in the RTL, in lower case.

=================================  ======================================  ====================================================
Ports                              Constraint                              Reason
=================================  ======================================  ====================================================
``clk``                            20 ns period, uncertainty 0.2 ns        50 MS/s sample clock
                                   setup and 0.05 ns hold
all                                ``set_timing_derate`` 0.95 early,       5% on cells and wires
                                   1.05 late
all inputs                         driven by ``sg13g2_buf_4``              a buffered bus from the microcontroller
all nets                           ``set_max_fanout`` 8                    Liberty's limit, stated for every tool
``code``, ``rtc_en``,              input delay 6.0 ns max, 0.1 ns min      30% of the period for the microcontroller's
``rtz_en``, ``test_en``,           at CLK rising                           registers and wires, and a fast clock to
``test_sel``                                                               output alone as the least, for a tight hold
``unit_on``, ``bin_on``,           output delay 1.0 ns max, 0 ns min       the latch drivers' masters close at CLK falling,
``rtz_on``                         to CLK falling, load 10 fF              and the outputs settle 1 ns before it
``rst_n``                          max delay 10 ns, clock latency          released while CLK is held, so its release meets
                                   ignored, no hold check                  no clock edge (the zero input delay only marks
                                                                           the port as constrained)
=================================  ======================================  ====================================================

The output budget is the tightest. A register launches at CLK rising, and its
output must be at the latch driver 9 ns later, half a period less the 1 ns
margin. The input paths have 14 ns and the internal paths the full period.

Measurement
-----------

``flow/slack.tcl`` runs OpenSTA inside OpenROAD on ``6_final.odb``, once for
each corner with that corner's Liberty file alone. It reads
``6_final.spef``, which ORFS extracts with OpenRCX. The platform has one set of
extraction rules, so both corners are judged with the same nominal SPEF. The
script then reads the SDC with ``clock_tree_built`` set and the SPEF once more,
so that the output loads of the SDC are annotated. The worst setup and hold
slack cover every path group, the reset's recovery check included. The number
of lines that ``check_setup`` prints is given as ``constraint_gaps``.
``report_check_types`` lists the pins that break Liberty's or the SDC's max
slew, max capacitance and max fanout, and OpenSTA's own counts of them are
printed beside the list.

``violations`` adds up the following, and must be 0:

- the detailed router's final count in ``5_route_drc.rpt``, which must agree
  with the route log,
- the nets that the last ``check_antennas`` of the route step finds,
- the max slew, max capacitance and max fanout violators at the slow corner,
- the same three at the fast corner.

Each part is printed on its own line as well. The bench stops with an
``error:`` line on stderr and a non-zero exit when the flow fails, an expected
output is missing or older than the run, a count or a number cannot be read, a
slack is not finite (OpenSTA prints ``INF`` when nothing is constrained), the
violators that ``report_check_types`` lists differ from the counts, or
``constraint_gaps`` is above 0 at either corner. In the last case the figures
are printed first.

You run the tests of the parsers with
``build/venv/bin/python -m pytest -q tests/test_flow.py``. They need no ORFS.

Cell count
----------

The architecture budgets the encoder at 600 cells at most. The project's own
synthesis (``build/synth/rtc_encoder.stat``) maps it to 472 cells, and the
flow's synthesis (``synth_stat.txt`` in the reports) to 558, of which 46 are
buffers that ABC adds for speed. Both synthesis counts are within the budget.
The layout holds more, because placement removes those 46 buffers and then
adds port, fanout, clock tree and hold buffers of its own, as listed below.
The bench's ``cells`` figure is this placed count, every cell in the layout
except fill, and it is above the 600 of the budget.

====================================  =======
Cells in ``6_final.odb``              Count
====================================  =======
logic and flip-flops from synthesis   512
input port buffers                    19
output port buffers                   38
fanout buffers from placement         51
clock tree buffers                    21
hold buffers                          20
total                                 661
====================================  =======

The flow's synthesis is sensitive to how the RTL is written. With ``rtz_on``
in an ``always_ff`` block of its own, the same logic came out of the flow's
synthesis at 663 cells, 60 of them buffers, and the layout held 768. The
``rtz_on`` register therefore shares the block of ``unit_on`` and ``bin_on``,
which gives the 558 above, two flip-flops more than before the RTZ bit.

Results
-------

These figures come from ``signoff sim signoff/maitrim.toml flow --corner tt -j 1``,
which runs ``make -s flow-bench``, on 23 December 2026 with the RTZ bit in
the RTL.

==================================  =========  =========  =====================================
Figure                              slow       fast       Note
==================================  =========  =========  =====================================
``setup_slack_ns``                  8.027      8.619      reset bound at slow, ``bin_on`` at fast
``hold_slack_ns``                   0.316      0.105      register to register
``constraint_gaps``                 0          0          lines from ``check_setup``
``max_slew_violations``             0          0
``max_capacitance_violations``      0          0
``max_fanout_violations``           0          0
==================================  =========  =========  =====================================

=========================  =========================================================
Figure                     Value
=========================  =========================================================
``violations``             0 (routing DRC 0, antenna nets 0, limit checks 0)
``antenna_pins``           0
``setup_slack_ns``         8.027
``hold_slack_ns``          0.105
``cells``                  661, fill excluded, 80 of them flip-flops
``cell_area_um2``          10269.5, in a die of 182.4 x 182.4 um (49% of the core)
=========================  =========================================================

At the slow corner the worst setup path is the reset bound. The reset tree is
a chain of five ``sg13g2_buf_1`` with 1.65 ns of delay against the 10 ns bound.
The worst clocked path is a ``unit_on`` output at 8.363 ns. At the fast corner
the output paths are worst. The clock latency is about 0.48 ns at the slow
corner. Repair after the tree added 20 hold buffers, and repair after global
routing found nothing left to do. ORFS's own final report gives a worst setup
slack of 8.03 ns and no max slew, max capacitance or max fanout violation, as
the bench does.

The run took 186 s of wall time and 207 s of user CPU on the shared machine.
ORFS took 183 s of it, detailed routing 122 s, global routing 12 s and the
clock tree 6 s. The remainder is synthesis, placement, fill, the final report
and make's own overhead. Measuring both corners takes a few seconds.

Fill cells are placed after detailed routing, and the bench runs no DRC deck
after them.

The KLayout deck of the platform (``sg13g2_minimal``) was run once by hand on
``6_final.gds`` through the ORFS ``drc`` target, on the layout from before the
RTZ bit, and has not been run on the current one. It reports 15 items, all of
them density rules (Metal1 to TopMetal2, Activ and GatPoly, and the metal fill
rules such as ``M1Fil.h/k``), because the block has no fill. It reports
nothing else. The density rules apply to the whole chip, whose fill is not
part of this block, and the bench does not count them.
