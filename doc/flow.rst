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

You run the flow afresh with ``make flow``, which empties the work folder and
calls ``flow/run.py flow``. ``make -s flow-bench`` is what the sign-off bench
calls. It runs the flow only when ``6_final.odb`` is missing or older than the
configuration or the RTL, then measures the routed layout and prints its
figures. Each step of the flow is echoed as it starts, and the full output goes
to ``build/flow/flow.log``. ORFS runs with ``NUM_CORES=2``.

==========================  ===================================================
File                        Contents
==========================  ===================================================
``flow/config.mk``          ORFS design configuration
``flow/constraint.sdc``     clock, derate and port constraints
``flow/post_cts.tcl``       timing repair after the clock tree
``flow/tracks.tcl``         routing tracks (``MAKE_TRACKS``)
``flow/fastroute.tcl``      global routing layers (``FASTROUTE_TCL``)
``flow/slack.tcl``          slack of the routed layout at one corner
``flow/run.py``             runs ORFS and prints the figures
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
``CTS_BUF_DISTANCE``            100 um                      keeps the root's spans within that limit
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
``code``, ``rtc_en``,              input delay 6.0 ns max, 0.1 ns min      30% of the period for the microcontroller's
``test_en``, ``test_sel``          at CLK rising                           registers and wires, and a fast clock to
                                                                           output alone as the least, for a tight hold
``unit_on``, ``bin_on``            output delay 1.0 ns max, 0 ns min       the latch drivers' masters close at CLK falling,
                                   to CLK falling, load 10 fF              and the outputs settle 1 ns before it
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
``6_final.spef``, which ORFS extracts with OpenRCX and the platform's single
set of rules, so both corners see the same nominal parasitics. It then reads
the SDC with ``clock_tree_built`` set and the SPEF once more, so that the
output loads of the SDC are annotated. The worst setup and hold slack cover
every path group, the reset's recovery check included. The number of lines
that ``check_setup`` prints is given as ``constraint_gaps``, and it should be
0.

``violations`` is the detailed router's final count in
``5_route_drc.rpt`` (which must agree with the route log) plus the nets that
the last ``check_antennas`` of the route step finds. The bench stops with an
``error:`` line and a non-zero exit when the flow fails, a report is missing or
a count cannot be read.

Results
-------

These figures come from ``make flow`` followed by ``make -s flow-bench``, run on
22 December 2026.

=========================  =========  =========  =====================================
Figure                     slow       fast       Note
=========================  =========  =========  =====================================
``setup_slack_ns``         7.917      8.580      reset bound at slow, ``unit_on`` at fast
``hold_slack_ns``          0.340      0.115      register to register
``constraint_gaps``        0          0          lines from ``check_setup``
=========================  =========  =========  =====================================

=========================  =========================================================
Figure                     Value
=========================  =========================================================
``violations``             0 (routing DRC 0, antenna nets 0, antenna pins 0)
``setup_slack_ns``         7.917
``hold_slack_ns``          0.115
``cells``                  653, fill excluded, 78 of them flip-flops
``cell_area_um2``          9971.9, in a die of 181.6 x 181.6 um (48% of the core)
=========================  =========================================================

At the slow corner the worst setup path is the reset bound. The reset tree is
a chain of five ``sg13g2_buf_1`` with 1.77 ns of delay against the 10 ns bound.
The worst clocked path is a ``unit_on`` output at 8.297 ns. At the fast corner
the output paths are worst. The clock tree has 17 buffers and a latency of
about 0.56 ns at the slow corner. Repair after the tree added 18 hold buffers,
and repair after global routing 2 more. ORFS's own final report, with both
corners loaded in one session, gives a worst setup slack of 7.92 ns, as the
bench does.

The whole flow took 140 s of wall time (159 s of user CPU) on the shared
machine. Detailed routing took 85 s of it and global routing 9 s, and the
remainder is synthesis, placement, the clock tree and the final report,
together with make's own overhead. Measuring both corners takes a few seconds.

The KLayout deck of the platform (``sg13g2_minimal``) was run once by hand on
``6_final.gds`` through the ORFS ``drc`` target. It reports 15 items, all of
them density rules (Metal1 to TopMetal2, Activ and GatPoly, and the metal fill
rules such as ``M1Fil.h/k``), because the block has no fill. It reports
nothing else. The density rules apply to the whole chip, whose fill is not
part of this block, and the bench does not count them.
