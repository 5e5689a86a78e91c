Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by hand against
the specification and the locked rows. A second review of the plan added two cases (rows 11 and 12), a review of the first cut added rows 13 to 18, and
a review of the built design held against the full DAC on a coherent sine and an RC extraction added rows 28 to 34, and a
review of the model's repair, with a search for the step size term on the smallest deck that shows it, added rows 35 to 41, and a review of the return-to-zero revision added rows 42 to 48. Each case
that held is listed here with its fix and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With CLK low at the operating point every master latch sits at its balanced point, GP and GN rest near
       1.5 V, S falls below 0.7 V and the array follows no code. Reset reached only the encoder.
     - Breaks trim, testmode and agreement
     - Every latch driver clears asynchronously on RST_N (all to OUTN). Benches hold RST_N low through the
       operating point and release it before the first CLK rising edge.
     - function bench: reset_outp_ua with RST_N low, and the first code after release (16) counts in
       error_lsb. driver bench: reset_outp_ua.
   * - 2
     - With one AVDD port for both loads only OUTP + OUTN (1055 uA) could be sensed, and V(OUTP) over a
       nominal 250 ohm is 10% wrong at the resistor corners.
     - Blocks every current row
     - The load tops are pins RTOPP and RTOPN. Benches read i(VSENSEP) and i(VSENSEN) in series with them.
     - Every DAC bench; tests/test_measure.py reads a record with a known current.
   * - 3
     - Steps of 1.8% of g(16) met the old trim budget, yet leave a gap near +13.25% untrimmed error.
     - Breaks trim_reach_high
     - Each step g(k+1)/g(k) at most 1.015, g(0) at most 0.86 and g(31) at least 1.18 of g(16).
     - trim rows at every corner; bias bench gain_low, gain_high and step_max_pct;
       tests/test_measure.py with a linear table and with a 1.8% table.
   * - 4
     - A 50 Mohm shunt on IREF takes 0.10 to 0.15% of 32 uA, 1 to 1.5 LSB of the 2 LSB budget at typical.
     - Breaks function_typical
     - The bench reference has 1 Gohm and 1 pF in parallel.
     - function_typical at tt.
   * - 5
     - The 511 to 512 step moves 1 uA against a 1.023 uA band, so a crossing measure finds nothing, and a linear
       fit to that record is mostly glitch.
     - Wrong measure
     - settle_ns is the time of the last saved point outside the band, 0 when there is none. A full-scale step
       gives settle_full_ns for the later linear fit.
     - step rows; tests/test_measure.py on a known exponential, both directions, and a record that stays in
       the band.
   * - 6
     - Body effect raises the switch threshold by about 0.4 V at S = 1.9 V, so at a 70% crossing S drops to
       about 0.85 V at the slow corner.
     - Degrades settling at slow
     - Gates cross at 80% of the swing or higher, switch overdrive about 0.15 V, and the transient minimum of S
       is printed.
     - step.s_min_v at every corner (at least 0.9 V at slow), driver bench crossing_pct.
   * - 7
     - The LSB matching budget needed 9.9 um2 for 1%, which one device of at most 10 um cannot reach.
     - Degrades a margin
     - Budget of 1.2% for one LSB source, two devices in series where needed, array gate area at most
       14,000 um2.
     - bias bench gate_area_um2; linearity rows once the mismatch bench exists (pending).
   * - 8
     - The CPU budget left out the planted faults and the drawn array.
     - Degrades the CI time aim
     - Faults aim at short benches (trim, linearity, LVS, encoder), and measured times are recorded.
     - The bench time table in the README.
   * - 9
     - The binary cells, which RTC never randomizes, cap SFDR near 80 dB on some seeds that already reach it
       with plain thermometer coding, so rtc_gain can be near 0 dB.
     - Stretch row only
     - No change. The expectation is written down.
     - spectrum.rtc_gain_db, printed (pending until the model exists).
   * - 10
     - correctable_low_pct has a lone negative maximum, which a sign test could refuse.
     - None
     - The trim bench lists it under as_printed.
     - trim_reach_low.
   * - 11
     - The trim and testmode benches read current with sense sources that the production tester does not have,
       since RTOPP is tied to AVDD on chip. Trimming V(OUTP) to 0.256 V at the slow resistor corner
       (286 ohm) leaves the current 12.6% low.
     - Breaks fs_trimmed on silicon
     - The trim search measures the load first: at code 0 the tester draws 1 mA from OUTP and reads the change of
       V(OUTP). It then reads the full-scale current from V(OUTP) through that load. The sense sources only
       judge the result.
     - trim and testmode benches (load_ohm and the chosen trim_code are printed), fs_trimmed at every corner.
   * - 12
     - Only the sources and cascodes were to be drawn, so the switch pairs, their gate wires and the output nets,
       which make the major-carry glitch, would never be extracted.
     - Settling on extracted transistors unproven
     - The drawn core is the whole cell array: sources, cascodes, the 37 switch pairs and the output nets.
     - cell_array DRC and LVS (signoff/cell_array.toml); every full-DAC bench simulates the extraction.
   * - 13
     - The whole CI run took 94 minutes, the function bench an hour a corner, and the slow corner never
       finished, so no slow figure existed. ngspice forces trtol to 1 with XSPICE devices present, and the
       decks ran reltol=1e-4 with a 0.5 ns step limit.
     - Leaves rows unjudged
     - Full-DAC decks run with xtrtol=7, reltol=1e-3 and a 2 ns step limit (0.1 ns for the step deck). KLU
       was tried and dropped, since it slowed these decks here.
     - The comparison on full records at tt in doc/bench_notes.rst (function 35.9 to 11.1 minutes, settled
       readings within 0.003 uA); bench times in the README.
   * - 14
     - The trim transient stopped at fast with a time step too small where TRIM0 rose, and did not finish at
       slow. The cause is trapezoidal ringing on the stiff nodes of the trim segments once the steps far exceed
       their time constants. A 49.5 us transient at a 2 ns step limit would need 24,750 points.
     - Leaves the trim and testmode rows unjudged at slow and fast
     - The trim bench is a static deck, one operating point for each trim code, and the tester's procedure in
       ``maitrim/trim.py`` chooses the code from a few readings. An operating point at fast shows a DC path at
       every node of a removed segment.
     - trim rows at every corner; the static deck agrees with a transient within 0.0036 % at tt;
       tests/test_trim.py.
   * - 15
     - The LFSR stepped once a randomization period, so each new pointer was the old one shifted by one bit
       and only two units could follow any pointer.
     - Degrades the RTC gain and SFDR
     - The LFSR steps W times at each new pointer in one clock (leap-forward).
     - tests/test_rtc.py counts all 32 successors of every pointer over one LFSR sequence; the encoder bench.
   * - 16
     - Magic extracts one transistor for every drawn finger. The 0.33 um source fingers would give about
       7,100 devices and make every full-DAC bench about four times longer.
     - Breaks the extracted rows by time-out
     - Every part is one wide finger (7.92 um by 9 um source, 7.92 um by 1 um cascode), and the bias diode is
       made the same way, with widths corrected for the narrow-finger current loss from a width sweep.
     - The extraction holds 514 devices with the dummy ring (doc/layout.rst); bench times in the README.
   * - 17
     - A one-finger slip in the 1 uA cell moves DNL by only 0.33 LSB, which 20 samples would not show as a
       failure, and once the array is extracted a patch to its schematic reaches only LVS.
     - The model fault would not be caught
     - The model fault is planted in the layout, whose extraction the linearity bench simulates: the slot
       table gives the second part of the 16 uA cell to the 8 uA cell, a DNL near -16 LSB. A width slip in
       the binary stack would stop the layout script, whose drain tracks must fit each device.
     - The fault entry aimed at the dnl row (DNL 15.9 to 16.0 LSB on two samples in a copy of the tree).
   * - 18
     - The README gave the output 2.5 periods after the capture edge. The RTL captures CODE at one rising edge,
       registers the unit controls at the next, and the latch drivers switch at the falling edge after that.
     - Wrong datasheet timing
     - The README states 1.5 periods after the capture edge.
     - The README's pin table; the bench notes count 2.5 periods from the word that the player applies.

Review of the model and the flow
--------------------------------

One independent read of the model, its block decks and the encoder's flow, together with the run folders of the
spectrum, agreement and flow benches, gave rows 20 to 27. The first runs of the cell step deck gave row 19. Each
finding is listed with its fix and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The glitch was the toggle's charge less the cell current times the delay plus the time constant, with
       the delay read at 50%. An exact single pole then reads a glitch of a tau ln 2, 6.2 fC for a unit at tt,
       and the model gave that unit-sized share to every 1 uA binary pair.
     - Wrong model figure
     - The linear part is the cell current times the delay plus tau (1 - ln 2), the charge of a single pole
       that reaches 50% at the delay. An exact pole reads no glitch.
     - tests/test_response.py (a single pole reads zero glitch, added pulses read back).
   * - 20
     - The clock root of the routed encoder drove 16 leaf buffers against Liberty's fanout limit of 8, and the
       flow bench counted only routing DRC and antenna violations, so it printed violations = 0.
     - Wrong figure on flow_violations
     - CTS_BUF_DISTANCE 50 puts buffers on the inner branches, so the root drives 2 and each leaf 4 or 5
       registers, and the SDC sets a fanout limit of 8. The bench adds OpenSTA's max slew, capacitance and
       fanout violator counts at both corners to violations.
     - The flow bench's violations, now with max slew, capacitance and fanout violators at both corners.
   * - 21
     - The flow bench reused earlier results whenever 6_final.odb was newer than the configuration, and ORFS
       writes that file before its last report step, so a flow that failed late, or a change of tool, could
       pass on old figures.
     - False pass on three rows
     - The bench runs the whole flow every time (about 2.5 minutes) and fails if a final output is missing.
     - The flow bench; tests/test_flow.py.
   * - 22
     - The flow bench printed constraint_gaps without judging it, and read slack with float(), so the INF that
       OpenSTA prints for an unconstrained design passed the slack rows.
     - Silent pass
     - The bench fails on any constraint gap and on a slack that is not finite.
     - tests/test_flow.py (INF slack, gaps, garbled and missing reports).
   * - 23
     - The spectrum bench did not check that mismatch was applied. Without it RTC on reads the codes' own
       81.8 dB and the sfdr row passes on equal units.
     - Silent pass
     - The spectrum bench refuses a sample with equal units or a unit sigma outside 1.5 times the Pelgrom
       estimate, as the linearity bench does.
     - Every spectrum sample prints its unit sigma against the estimate.
   * - 24
     - The agreement row at code 1023 sees every binary cell and 31 units on with RTC off, so it is met within
       0.001 % with the output conductance taken out, and says nothing of the binary weights or unit order.
     - Misleading figure
     - The agreement deck goes on to codes 512, 511, 341 and 682, and the bench prints the largest
       difference as code_error_lsb. doc/model.rst says what the row covers and that no bench compares the
       switching, RTC and noise terms with transistors.
     - The agreement bench; tests/test_agreement.py.
   * - 25
     - The noise deck feeds IREF from an ideal source, so the reference's noise, which the mirror passes on
       with a gain of about 33, is not in the estimate.
     - Misleading figure
     - doc/noise.rst, doc/model.rst and the datasheet say so, and ask you to add your reference's noise.
     - Documentation only.
   * - 26
     - The binary pairs get the unit's glitch and the unit's delay scaled by current, but their S nodes settle
       more slowly (about 1.1 ns for 1 uA against 75 ps for a unit).
     - Model accuracy
     - Stated as a limit of the model. The binary cells' step was not simulated.
     - Not covered.
   * - 27
     - The output curve reader expected as many points as it had just counted, so a truncated sweep passed, and
       the noise bench checked the loads' thermal noise only when run alone, not inside the spectrum bench.
     - Silent pass
     - The reader expects the deck's 101 and 91 points, and the thermal check runs in run_noise.
     - tests/test_spectrum.py (a sweep of the wrong length fails); the spectrum bench.
   * - 28
     - On a coherent full-scale sine at tt without mismatch the full DAC read an SFDR of 66.5 dB (RTC on) and
       65.8 dB (off) against 72.9 and 72.8 dB from the model on the same codes, with an odd error that grew
       with the number of cells switching at once.
     - The sfdr row judged in an optimistic model
     - Traced to the binary cells' unit-size switches: each toggle couples a fixed gate charge into the
       outputs, so the error follows the number of pairs on, which is not linear in the code. The binary
       switches are scaled with their current (``doc/switching_trace.rst``). The dynamic bench holds the model
       to the transistors.
     - dynamic benches (dynamic_error, dynamic_sfdr_gap and dynamic_hd3_gap, each for RTC on and off,
       ``signoff/dynamic.toml``); tests/test_dynamic.py.
   * - 29
     - The model applied unit 0's switching charges, taken under one mismatch draw, to all 37 pairs, which
       made the second harmonic coherent over the pairs.
     - The RTC gain miss and the spread of sfdr
     - Each pair carries its own charges under the sample's draw (``doc/settling_model.rst``).
     - spectrum bench over 20 samples; tests/test_model.py.
   * - 30
     - Binary toggles were charged the unit's glitch, and the cell step deck clocked its latch driver without
       the DAC top's clock buffer (118 ps), so the model's sample window was misplaced.
     - Model accuracy
     - The binary cells get their own measured charges, and the cell step deck runs the DAC top with its
       clock path.
     - dynamic bench; tests/test_response.py.
   * - 31
     - An RC extraction at tt put the sources about 1 mV above the array's one AVSS label while the bias diode
       sat at the port: 1018.48 uA at code 1023 against 1023.32 uA with capacitance alone.
     - The typical function row on silicon
     - AVSS pins along the array's edge and a return tap for the bias mirror on the sources' grid
       (``doc/layout.rst``).
     - ``make rc-check`` at tt, slow and fast, outside CI.
   * - 32
     - At the 0 to 1023 step 36 GP gates rise before any GN falls, and OUTP rose 120 mV above AVDD at tt and
       144 mV at fast, so the off switch saw 3.74 V.
     - Device stress
     - The step bench prints the peak of both outputs above AVDD (peak_mv) at every corner and the datasheet
       states it. The isolation devices of the return-to-zero cell are the planned fix.
     - step bench, peak_mv; listed on signoff/pending under rtz-mode until the fix is built.
   * - 33
     - The kit's PCell library writes and deletes a fixed file in the temporary folder, so two layout builds
       on one machine at once failed with FileNotFoundError.
     - A build that fails at random
     - Each build runs its PCells in its own temporary folder under build/layout.
     - Two builds run side by side (``doc/layout.rst``).
   * - 34
     - The trim, array, mismatch, output curve and noise decks hold the switch gates with ideal sources at
       AVDD and AVSS, where the latch drivers' output stages would hold them.
     - An exception to the rule on ideal sources
     - Kept, because the gates draw no current at DC, so a source at the rail gives the same operating point
       as the driver's output stage, and it keeps 37 latch drivers out of decks that run at every sample.
       Every transient of the full DAC drives the gates from the latch drivers.
     - Listed here; the agreement bench compares a static deck with the full DAC at five codes.
   * - 35
     - Each part's cascode drain ran on its own Metal3 track 0.24 um from the next to its unit's S line, so
       the S nets held 916.6 fF to each other (44.3 fF between S26 and S30). Units that switch together moved
       their charge early, by -7.4, -27.0 and -50.3 ps for steps of 4, 8 and 16 units, which the model carried
       as a step size term of the wrong form. The binary S lines carried 15 to 27 fF, and the 1 uA pair's two
       fingers moved twice its share of charge.
     - Dynamic error, and a model term of the wrong form
     - Drain tracks on Metal2 between AVSS shields under an AVSS plane, AVSS shields between the S lines,
       the 4, 2 and 1 uA sources beside the switch row, and one 0.31 um finger for each 1 uA switch
       (``doc/layout.rst``). The S-to-S capacitance is 15.3 fF.
     - ``layout/coupling.py`` on the extraction; the cell step deck's group step; the dynamic bench.
   * - 36
     - The cell step deck's operating point failed under KLU in spectrum samples 7 and 14, ending in the
       bias mirror's rppd links and NaN, and the bench reran it with SPARSE on the words "singular matrix",
       which good runs print too, over the failed log.
     - A sample that could fail CI at random, and lost evidence
     - Every deck of the DAC top starts Newton from the reset state (``benches/dac_start.sp``). A SPARSE
       retry follows only a failed run, under its own deck and log name, and the bench prints which solver
       gave the record. KLU's pivot threshold, at 0.001 the cause of the first-step failures, is 0.1.
     - The spectrum bench over 20 samples, all solved under KLU in the clean-clone run of commit 3f94d32;
       tests/test_ngspice.py.
   * - 37
     - A clean clone's CI took 45 to 49 minutes. The step deck ran 0.1 ns steps over 360 ns, and the dynamic
       bench ran two transients under one job and was started last.
     - No room for the return-to-zero rows and the 12-bit product
     - The step record keeps one step of each kind, every deck of the DAC top solves with KLU at a pivot
       threshold of 0.1, the mismatch deck alters its gate sources in place, the dynamic bench's codings are
       two benches of their own configuration that start with the run, and the configurations and the tests
       run side by side.
     - The clean-clone run of commit 3f94d32, 21.6 minutes, and its times in the README.
   * - 38
     - ``make rc-check`` looped ``signoff sim`` over the corners, parsed its logs and judged its own 0.1% limit
       with an exit code. Nothing checks that the bias mirror's AVSS comes from the array's return tap alone.
     - A check outside the sign-off, and an unchecked routing rule
     - ``make rc-check`` prints both figures and their difference with no verdict. The routing rule stays on
       signoff/pending until the DAC top is drawn.
     - The rc-check output (``doc/layout.rst``); signoff/pending, avss-return-routing.
   * - 39
     - A swap of the turn-on and turn-off edges in the cell step reader, or a shift of the group step's
       members, passed every test, and the group share was negative for steps under one unit.
     - Model slips undetected
     - The synthetic record has its own turn-off delay, two group members carry offsets while two units
       outside the group carry others, and a step of one unit or less takes no group share.
     - tests/test_response.py and tests/test_model.py.
   * - 40
     - Every run rewrote .spiceinit in the shared run folder while earlier ngspice processes could be reading it.
     - A run that fails at random
     - The file is written once a folder, to a temporary name and then renamed.
     - tests/test_ngspice.py.
   * - 41
     - The datasheet kept a function_corners figure from an earlier run, and the dynamic bench's page said its
       record was chosen before either side was compared, while the step size term's form had been fitted on
       it. hd3_gap compares two totals whose code rounding alone sets -77.3 dBc.
     - Figures that could not be traced, and a claim of independence that was only partly true
     - Every figure names its run, ``doc/model.rst`` says where the term's form was chosen, and the dynamic
       bench prints the third harmonic of the transistors less the model beside the row.
     - The README and datasheet against the clean-clone run; the dynamic bench's hd3_difference figures.

Review of the return-to-zero revision
-------------------------------------

The return-to-zero mode (``doc/rtz_mode.rst``) was reviewed before it was built, against the step records of
the NRZ design and the CPU times of its benches. Each case is listed with its fix and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - At the 0 to 1023 step 36 GP gates rose before any GN fell, and their overlap lifted OUTP 110 mV above
       AVDD at tt and 128 mV at fast, so the off switch saw 3.74 V.
     - Device stress
     - The isolation devices of the RTZ cell sit between the switches and the outputs in both modes.
     - The output_peak row (step bench, both modes, every corner).
   * - 43
     - In RTZ mode at code 0 the isolation devices conduct only above about 2.8 V, so most of ISO's rise
       couples through their overlap into outputs that carry no current.
     - Breaks the peak budget in every RTZ period
     - ISO falls in 0.09 ns and rises over 1.6 ns through a weak pull-up (44 mV above AVDD at tt with twice
       the pull-up).
     - The output_peak row over the RTZ data phases of the step record, the last of them at code 0.
   * - 44
     - The RTZ devices drain to AVDD, which the cell array did not list, and the DAC top had no input for
       rtz_on.
     - Netlists and LVS
     - The cell array has AVDD, ISO and RZ ports, and the DAC top an RTZ input and the RTZ driver; both are
       written by ``scripts/parents.py``.
     - LVS of the drawn cell array (signoff/cell_array.toml).
   * - 45
     - After a switch turns off, its drain recharges from the output through the isolation device in weak
       inversion, so a full-scale step is short at the end of its period and the model's premise that a
       step settles within its period fails.
     - Settling margin and model
     - The switch drain and the isolation source share one uncontacted diffusion (4.2 fF for a unit), the
       switch and isolation devices are 5 um (0.68 uA of tail at 10 um, 0.38 uA at 5 um), and the model
       carries each toggle's tail.
     - The settling_full row (at most 10 ns), the function bench's tail_ua, the dynamic benches.
   * - 46
     - Separate RTZ reruns, the dynamic bench and the driver row would have added about 150 CPU minutes to
       the 240 budgeted.
     - Breaks the CI time limit
     - The function, step and power decks change RTZ_EN in the middle of their records, and the spectrum
       bench reuses its decks and reruns only the cell step in RTZ mode.
     - The clean-clone run's time in the README.
   * - 47
     - One latch driver with a lumped line capacitor cannot show the margin against the first and last of 37
       gates at the far end of ISO.
     - An optimistic margin
     - The margin is read in the full DAC's step record at the cell array's ISO port, with the extracted
       array and every toggling driver, and the latch drivers' clock lags by three delay cells.
     - The rtz_margin row at every corner, ``make crossings``, and the planted fault that clocks the latch
       drivers from CLK (tests/faults/rtz_clock_undelayed.patch).
   * - 48
     - Every on cell draws C_A times the swing of A at each data phase whatever its weight, which would read
       about -0.3 LSB of DNL at the major carry with unit-sized binary switches.
     - RTZ linearity
     - The binary cells' switch, isolation and RTZ devices scale with their current down to 0.31 um.
     - The binary cells' data-phase charge from the RTZ cell step (``doc/model.rst``) and the rtz_function
       row.

