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
