Bench notes
===========

The full-DAC benches (function, step, testmode) share ``benches/dac_harness.sp``. It runs the RTC encoder with
its stimulus player in Icarus through XSPICE d_cosim, clocked by the DAC's own CLK pin, and drives the 37 latch
driver inputs through sg13g2_buf_2 cells on a separate bench logic supply. Each bench reads the output currents
through the 0 V sources VSENSEP and VSENSEN between AVDD and RTOPP and RTOPN.

The player applies one word of the bench's file in ``tests/cases/`` at every CLK rising edge after reset. The
encoder captures it at the next rising edge and registers its outputs at the one after, and the latch drivers
move the switches at the following CLK falling edge, 2.5 periods after the word was applied and 1.5 periods
after the encoder captured it. The readers in ``maitrim/post.py`` read each settled output 0.2 ns before the
next switching edge, averaged over 1 ns.

The trim bench is a static deck. It holds the switch gates at AVDD and AVSS as the latch drivers hold them at
code 1023 (units 0 to 30 and every binary cell on OUTP, unit 31 on OUTN), and takes one operating point for
each trim code, after two for the load measurement with every cell on OUTN. The tester's procedure
(``maitrim/trim.py``) then chooses the code from that table, reading only the codes that it asks for. The
testmode command runs the same deck and procedure, and then the test-mode transient at the chosen code.

Run-time settings
-----------------

Every full-DAC transient runs with ``set xtrtol=7`` (ngspice cuts trtol to 1 whenever XSPICE devices are
present), reltol=1e-3, rshunt=1e12 and trapezoidal integration. The function and testmode decks limit the time step to 2 ns
and the step deck to 0.1 ns, which its settling reader needs. Every deck of the DAC top solves with KLU at a
pivot threshold of 0.1 (``pivrel=0.1``). At KLU's default threshold of 0.001 it made these decks slower than
SPARSE (the table below) and stopped the cell step deck at its first time point; at 0.1 it is the faster
solver. The power deck has no XSPICE device and keeps its own settings.

With ``pivrel=0.1``, measured at tt on 23 December 2026 on the decks of the working tree after commit
8cdc5c4, one ngspice thread a run and up to six runs side by side:

=================================  =============================================  ==============================
Deck                               Time                                           Figures
=================================  =============================================  ==============================
function, SPARSE                   780 s (load 602 s, factor 110 s, solve 27 s)   the same 10226 time points
function, KLU, pivrel=0.1          674 s (load 590 s, factor 37 s, solve 9 s)     and 40016 iterations
step, SPARSE                       2 min 13 s at tt, with the extraction          settle_ns 2.37642
step, KLU, pivrel=0.1              93 s at tt, 2 min 54 s at slow                 record within 0.2 pA and 0.1 nV
power, KLU at 0.001                9 min 35 s                                     total_mw 3.9763
power, KLU, pivrel=0.1             4 min 59 s                                     total_mw 3.9758
dynamic, KLU, pivrel=0.1           849 s (RTC on) and 717 s (off)                 the figures of SPARSE
=================================  =============================================  ==============================

Most of a full-DAC transient is the models' evaluation (the matrix load), which no solver setting changes.

The return-to-zero mode made every full-DAC transient slower. On the first 600 ns of the function deck at tt
(extracted array, one thread, after commit 825a416), the DAC top of commit 63d2007 took 2093 time points,
8043 iterations and 114 s, and the DAC top with the isolation and RTZ devices and the delayed latch clock took
2776 points, 13399 iterations and 215 s. Clocking the latch drivers from CLK again, in a copy of that deck,
gave 2210 points and 177 s, so the delayed clock, which spreads each period's events over two clusters, costs
about a fifth. A looser trtol is no way out: at ``xtrtol=14`` the same window took 1991 points and 177 s, but
the co-simulated encoder skipped and repeated codes (the OUTP readings of the first periods were 16, 48, 48,
80 and 144 uA for codes 16, 32, 48, 64 and 80). The function record's own error figure catches such a run.

The comparisons below were run at tt on the schematic, one ngspice thread a run, with up to eight runs side
by side (``signoff sim signoff/maitrim.toml BENCH --corner tt`` with the deck's settings changed). Wall times
vary with the load on the machine.

======================================================  ===========  ============  =============================
Deck and settings                                       Record       Wall time     Figures
======================================================  ===========  ============  =============================
step, trap, reltol=1e-4, trtol 1, 0.1 ns               360 ns       5 min 47 s    settle_ns 2.4871, settle_full_ns
                                                                                  3.068, s_min_v 2.1316
step, xtrtol=7, reltol=1e-3, KLU, 0.1 ns               360 ns       18 min 31 s   settle_ns 2.4893, settle_full_ns
                                                                                  2.987, s_min_v 2.1336
step, xtrtol=7, reltol=1e-3, 0.1 ns (chosen)           360 ns       3 min 11 s    as with KLU
step, trap, trtol 1, reltol=1e-4                       150 ns       1 min 47 s
step, xtrtol=7                                         150 ns       1 min 26 s
step, xtrtol=7, reltol=1e-3                            150 ns       1 min 9 s
step, xtrtol=7, reltol=1e-3, KLU                       150 ns       over 5 min    stopped
function, xtrtol=7, reltol=1e-3, 2 ns                  250 ns       1 min 2 s
function, xtrtol=7, reltol=1e-3, KLU, 2 ns             250 ns       over 2 min    stopped
function, trap, reltol=1e-4, trtol 1, 0.5 ns           2730 ns      35 min 55 s   error_lsb 0.3267, fit_error_lsb
                                                                                  0.0276, fs_outp_ua 1023.3
function, xtrtol=7, reltol=1e-3, KLU, 2 ns             2730 ns      23 min 41 s   error_lsb 0.3205, fit_error_lsb
                                                                                  0.0271, fs_outp_ua 1023.3
function, xtrtol=7, reltol=1e-3, 2 ns (chosen)         2730 ns      11 min 9 s    error_lsb 0.3262, fit_error_lsb
                                                                                  0.0272, fs_outp_ua 1023.3
======================================================  ===========  ============  =============================

Between the first and the chosen settings of the function deck, the 128 settled readings of each output move
by at most 0.0029 uA (OUTP) and 0.0012 uA (OUTN), and error_lsb by 0.0005 LSB. The step figures move by 0.002
ns (settle_ns) and 2 mV (s_min_v). The full-scale settling time moves by 0.08
ns, because the looser tolerance moves the last point outside the 0.1 % band. That figure serves only the
model's linear fit and is judged by no row.

The static trim deck was compared with the former trim transient (code 1023 clocked in, then the trim code
stepped 0 to 31 every 1.5 us) run at tt with xtrtol=7, reltol=1e-3 and xmu=0.45, which took 2 min 26 s. The
full-scale currents of all 32 codes agree within 0.0036 %, the load within 0.001 ohm, the reach within 0.005
percentage points (-16.457 and 17.834 % static, -16.458 and 17.830 % transient), and both choose code 16.
The static deck takes about 50 s for its 34 operating points at tt when run alone, where KLU saves about 15 %.
In the clean-clone CI run of 22 December 2026, with eight runs side by side, the trim bench took about 1.5
minutes at tt and fast and 271 s at slow.

Design failures
---------------

Two encoder steps a clock
   The first adc_bridge on CLK had a dead band between 0.4 and 0.8 V. Every clock edge then passed through the
   unknown state, and Verilog counts both 0 to x and x to 1 as rising edges, so the player and the encoder moved
   two words a cycle. The output climbed by one unit a cycle on the ramp, where it should climb by half a unit.
   The bridge now has one threshold at DVDD/2.

A 20 ps step limit
   A ``tran 20p`` line caps the time step at 20 ps in ngspice, and 400 ns of the full DAC took more than 18
   minutes. The benches now give steps of 2 ns (0.1 ns for the step bench, where the settling time is read
   from the saved points).

Full-DAC runs too slow to judge the slow corner
   With trtol 1 (forced by the XSPICE devices), reltol=1e-4 and a 0.5 ns step limit, the function bench took an
   hour a corner and did not finish at slow in 90 minutes. With xtrtol=7 and reltol=1e-3 the function and step
   benches still ran out of their 20 minutes at slow, while tt and fast took 11 and 10 minutes (function) and
   3 minutes (step). ngspice's resource report on 100 ns of the step deck at slow gave 333 s of matrix
   factoring out of 418 s, against 8 s out of 69 s for 150 ns at tt, with about the same number of time
   points. At -40 C the off devices leave near-zero diagonal entries, and SPARSE took pivots with far more
   fill-in. Gear and xmu=0.45 did not help (435 and 439 s), and KLU had not finished after 5 minutes.
   rshunt=1e12 puts 1 Tohm from every node to ground, at most 3 pA, and the same 100 ns then took 47 s with
   5 s of factoring. The step deck at slow now takes under 3 minutes, and its figures at tt did not move in
   the fourth digit.

Time step collapse in the trim transient
   The first trim bench stepped the trim code 0 to 31 in one 49.5 us transient. At fast it stopped where TRIM0
   rose at 33 us, with a time step of 2.5e-20 s at the bit 0 level shifter of the bias mirror, and at slow it
   did not finish in 30 minutes. These attempts were recorded, each a whole trim deck:

   ==================================================  ===================================================
   Settings                                            Result
   ==================================================  ===================================================
   Gear, 20 ns step limit, tt                          stopped at 21 us (code 12 to 13)
   Trapezoidal, 20 ns step limit, tt                   ran through, fs_trimmed_error_pct 0.065
   Trapezoidal, 20 ns step limit, fast                 stopped at 33 us (code 20 to 21)
   Trapezoidal with rshunt 1e12, fast                  stopped at 33 us
   Gear with rshunt 1e12, fast                         stopped at 33 us
   Trapezoidal, 2 ns step limit, fast                  stopped at 21 us
   Trapezoidal, 20 ns, tt, wide-finger array           stopped at 21 us, at the segment 3 gate
   Trapezoidal, xtrtol=7, reltol=1e-3, xmu=0.45, tt    ran through in 2 min 26 s
   ==================================================  ===================================================

   The cause is in the integration, not in the circuit. Once the time steps far exceed the time constants of
   the segment gates and level shifter nodes, trapezoidal integration rings there, with the sign changing on
   every point, and the tight tolerances turned that into a stop. An operating point at code 31 and at code 0
   at fast shows that every node has a DC path. A removed segment has its source gate pulled to AVSS, and its
   cascode, with its gate at the cascode bias and no current, holds the node between the two at the diode node
   voltage (0.997 V at fast, code 31). The trim bench is now the static deck, which has no time steps at all
   and gives the whole table in about a minute at every corner.

Singular operating points of the cell step deck
   The cell step deck holds the whole DAC top. Under the mismatch draws of spectrum samples 7 and 14, KLU found
   a singular matrix at its operating point, gmin and source stepping failed, and the transient stopped at its
   first time point, even with rshunt=1e12 (clean-clone CI run of commit 66160c3). The node that ngspice named
   changed on every attempt, and the runs ended in the bias mirror's 1 by 1 um rppd links and then NaN. The
   kit's transistor and resistor models have no voltage limiting, so from a start at zero the first Newton step
   sends the latch drivers' nodes far beyond the supplies, and a link with kilovolts across it leaves VBN or
   VCASN, nets of gates alone, with no conductance. Every deck of the DAC top now includes
   ``benches/dac_start.sp``, which starts Newton from the reset state that RST_N holds through the operating
   point (each latch driver cleared, GP low, GN at AVDD, CLK and RST_N low, the bias and link nodes at their
   values). A nodeset on a node that the circuit lacks fails the run, since ngspice only warns of it.

   This did not mend the cell step deck. In the clean-clone CI run of commit 8b9be9b every one of the 20
   spectrum samples, and the dynamic bench's run without mismatch, solved the operating point under KLU and then
   stopped at the transient's first time point with a singular matrix at the internal node of the VBN link
   (``xdac.xbias.xlinkvbn``) and "timestep too small" at ``xdac.xbias.midfixb``. The SPARSE run then gave every
   record.

   The cause was KLU's pivot threshold. At its default of 0.001 KLU accepts a pivot a thousand times smaller
   than the largest entry of its column, and at the first time point, where the capacitors enter the
   matrix, it took one near zero at the VBN link's inner node. Runs of 14 spectrum samples outside CI with
   ``pivrel=0.1`` solved every one under KLU with unchanged figures, and the cell step deck now sets it.
   In ``signoff sim signoff/maitrim.toml spectrum --corner tt --samples 2`` on 23 December 2026 both
   samples solved under KLU, with the cell step deck taking 84 and 87 s of CPU.

   A run whose operating point or transient fails under KLU is run once more with SPARSE under its own name
   (``cell_step_sparse``), so the KLU log stays beside it, and the bench prints which solver gave the record.
   A deck that ngspice did not begin to simulate is not run again. The words "singular matrix", which runs
   that end well also print, no longer start a retry.

CI time over its budget
   The clean-clone runs of commits 2d690ab and cff6372 took 45 and 48 minutes. The step deck ran 0.1 ns steps
   over 360 ns with every step twice, the testmode deck held each unit for two periods, the trim deck parsed
   the circuit again for each of its 34 operating points, and the dynamic bench ran its two transients side by
   side under one job, listed last, so the machine was over-subscribed while it ran and idle after. The step
   record now holds each step once (220 ns, still at a 0.1 ns step limit, since settle_ns reads the last saved
   point outside the band), the testmode deck holds each unit one period, the trim deck takes the load and
   the 32 trim codes as two DC sweeps of one circuit, and the dynamic bench runs one ngspice at a time. The
   benches are listed longest first, and ``.ci/run`` runs the cell array's and the DAC's configurations side
   by side on two and seven cores. signoff starts the benches in the order of the rows that use them, not of
   the [[bench]] entries, so the dynamic bench, whose rows are the project's own and come after the locked
   ones, still started 26 minutes into the run of commit 8b9be9b and ran its last 10 minutes nearly alone. With ``signoff sim`` at tt on 23 December 2026 (commit 8b9be9b's
   decks), the step bench took 1 min 48 s and the trim bench gave fs_trimmed_error_pct 0.031089,
   correctable_low_pct -16.457 and correctable_high_pct 17.834, the figures of the former deck. The times of the clean-clone run are in
   the README.

   The dynamic bench's two codings are now two benches of a configuration of their own
   (``signoff/dynamic.toml``), which ``.ci/run`` starts beside the DAC's on two cores, so that both start
   with the run. The mismatch deck alters the selected cell's two gate sources in place of ``alterparam``
   and ``reset``, so the circuit is parsed once and each operating point starts from the one before: 9.1 s
   against 59.5 s for the same record, to every printed digit, in a rerun of spectrum sample 1 at tt. Every
   deck of the DAC top takes KLU at a pivot threshold of 0.1 (run-time settings above), and the tests run
   beside the sign-off. The clean-clone run of commit 3f94d32 then exited 0 in 1294 s (21.6 minutes): the
   DAC's spec phase took 1096 s and its faults 169 s, the dynamic benches 13.3 and 13.1 minutes from the
   start. Every bench's wall time under that load was within its CPU budget except the spectrum bench's,
   1.7 to 2.4 minutes a sample against 2, of which its ngspice runs took 1.6 to 2.0 minutes of CPU by their
   own count (README, Benches). A second clean-clone run, of commit b94d3f8, exited 0 in 1574 s with the
   same figures.

A control-line error that passed
   The first cut of the altered mismatch deck read the supply as ``v(avdd)``, which the deck did not save.
   ngspice printed "Error: RHS "v(avdd)" invalid" and "no assignment found", left every gate source where
   it was, exited 0 and wrote a full record of wrong currents, and the run passed, since the runner refused
   an "Error:" line only beside a failed analysis. The deck now saves ``v(avdd)``, and ``maitrim/ngspice.py``
   refuses every line that begins with "Error" (tests/test_ngspice.py). No good run of any deck printed one.

Step plot from the former record
   When the step record was shortened to hold each step once, the datasheet's step plot kept the windows of
   the former record, so its panel titled "major carry" showed the full-scale step and its other panel ran
   past the record's end. ``maitrim/plot.py`` now finds each window from the codes of
   ``stimulus.step_codes``, and the plots were written again from the clean-clone run of commit 3f94d32.

Findings against the plan
-------------------------

The following were measured here and differ from the figures that the plan assumed. None of them breaks a row.

- The switch threshold rises by about 0.25 V at a source of 1.5 V (``sizing/tables/delay_switch.csv``), not 0.4 V
  at 1.9 V, and the transient minimum of S is 1.75 V at the slow corner in the driver bench.
- VBN carries about 40 pF rather than 26 pF, with a time constant of about 0.3 us.
- With every bit toggling on every sample, the 37 latch drivers draw 0.21 mA from AVDD against a budget of
  0.15 mA, nearly all of it the charge of the switch gates. The power row still has a wide margin.

Failures met with the isolation devices
---------------------------------------

The isolation devices' drains in the off cells are set by leakage alone, which the static decks met first.

- The mismatch deck's repeated reading, from the last cell's state, landed within Newton's tolerance but 1.1 uV
  away on VBN (OUTN 5 nA, 4.9e-6 of full scale, sample 1 at tt), against the 1e-6 that it must repeat within,
  and 12 of its 40 operating points went through gmin or source stepping (86 s). The deck now takes 1 Tohm
  from every node to ground, which moved the readings by at most 0.11 nA and cut it to 25 s, and it parses the
  circuit again before the repeat, so that the repeat starts from the first reading's state.
- The output curve deck's first operating point failed gmin and source stepping on mismatch samples 4 and 14
  of the clean-clone run of commit af13756 and ended in a transient operating point, which the log check
  refuses. It takes the same 1 Tohm shunt, and that sample's deck then solved without stepping.
- In the same run the model's isolation tail fitted best at the end of its search range (a start 5 ns before
  the edge) on the drawn array, whose drain node is smaller than the schematic's, so every spectrum sample and
  both dynamic benches gave no figure. The fit now searches from 19.5 ns before the edge, and the tail's limit,
  which the group step under mismatch could not give with the right sign, is a multiple of its charge taken
  without mismatch (``doc/model.rst``, isolation tail).

