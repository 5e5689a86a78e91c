Bench notes
===========

The full-DAC benches (function, step, trim and testmode) share ``benches/dac_harness.sp``. It runs the RTC
encoder with its stimulus player in Icarus through XSPICE d_cosim, clocked by the DAC's own CLK pin, and drives
the 37 latch driver inputs through sg13g2_buf_2 cells on a separate bench logic supply. Each bench reads the
output currents through the 0 V sources VSENSEP and VSENSEN between AVDD and RTOPP and RTOPN.

The player applies one word of the bench's file in ``tests/cases/`` at every CLK rising edge after reset. The
encoder captures it at the next rising edge and registers its outputs at the one after, and the latch drivers
move the switches at the following CLK falling edge, 2.5 periods after the word was applied. The readers in
``maitrim/post.py`` read each settled output 0.2 ns before the next switching edge, averaged over 1 ns.

Design failures
---------------

Two encoder steps a clock
   The first adc_bridge on CLK had a dead band between 0.4 and 0.8 V. Every clock edge then passed through the
   unknown state, and Verilog counts both 0 to x and x to 1 as rising edges, so the player and the encoder moved
   two words a cycle. The output climbed by one unit a cycle on the ramp, where it should climb by half a unit.
   The bridge now has one threshold at DVDD/2.

A 20 ps step limit
   A ``tran 20p`` line caps the time step at 20 ps in ngspice, and 400 ns of the full DAC took more than 18
   minutes. The benches now give steps of 0.5 ns (0.1 ns for the step bench, where the settling time is read
   from the saved points). The integrator still takes steps of about 10 ps at every clock edge, since ngspice
   sets trtol to 1 whenever XSPICE devices are present.

Time step collapse at the trim bit 0 level shifter (open)
   The trim bench counts the trim code from 0 to 31 in one transient. At some corners ngspice stops where
   TRIM0 rises, with a time step too small at ``xh.xdac.xbias.trimlow0``, the output node of the bit 0 level
   shifter in the bias mirror. The attempts, each a whole trim deck:

   ==============================================  =======================================================
   Settings                                        Result
   ==============================================  =======================================================
   Gear, 20 ns step limit, tt                      stopped at 21 us (code 12 to 13)
   Trapezoidal, 20 ns step limit, tt               ran through, fs_trimmed_error_pct 0.065
   Trapezoidal, 20 ns step limit, fast             stopped at 33 us (code 20 to 21)
   Trapezoidal with rshunt 1e12, fast              stopped at 33 us
   Gear with rshunt 1e12, fast                     stopped at 33 us
   Trapezoidal, 2 ns step limit, fast              stopped at 21 us
   ==============================================  =======================================================

   Every stop is at a rising edge of TRIM0 alone, so the cause lies in the bit 0 segment of the bias mirror (its
   level shifter, pass and pull switches, or the one-finger segment whose source drain floats once its gate is
   pulled to AVSS), not in the integration settings. The block bench steps the code 16, 0, 31, 16 and never
   raises TRIM0 alone, which is why it passes. The full-DAC decks keep trapezoidal integration, which passed at
   tt and takes fewer steps at the clock edges. The trim and testmode rows at fast stand on the pending list.

Trim search too slow at the slow corner
   At ss and -40 C the 49.5 us trim transient did not finish within the trim bench's 30 minutes in the CI run
   with eight runs side by side. The trim rows at slow stand on the pending list until the trim search is made
   shorter, for example by a search over fewer codes in a command bench.

Findings against the plan
-------------------------

The following were measured here and differ from the figures that the plan assumed. None of them breaks a row.

- The switch threshold rises by about 0.25 V at a source of 1.5 V (``sizing/tables/delay_switch.csv``), not 0.4 V
  at 1.9 V, and the transient minimum of S is 1.75 V at the slow corner in the driver bench.
- VBN carries about 40 pF rather than 26 pF, with a time constant of about 0.3 us. One trim code a step is
  settled after 1.5 us, but a jump across the whole range needs about 4 us. The trim and testmode benches step
  the code in order, one code every 1.5 us.
- The LFSR steps once a randomization period and the pointer takes its low five bits, so each new pointer is the
  previous one shifted by one bit with one new bit, and only two next pointers are possible. The model must
  reproduce this when it estimates the spectrum with RTC on.
- With every bit toggling on every sample, the 37 latch drivers draw 0.21 mA from AVDD against a budget of
  0.15 mA, nearly all of it the charge of the switch gates. The power row still has a wide margin.
