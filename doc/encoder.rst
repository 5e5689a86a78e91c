RTC encoder
===========

The RTC encoder (``rtl/rtc_encoder.sv``) turns each 10-bit code into the 32
unit bits and the five binary bits that the latch drivers sample, and passes
the return-to-zero mode of the sample beside them. It follows the Maitrim
architecture, section "RTC rule", and the Python reference ``maitrim/rtc.py``
holds the same rule for the bench and the model.

Ports and registers
-------------------

The widths below are those of the default N = 32.

=============  =====  =========  ====================================================
Port           Width  Direction  Function
=============  =====  =========  ====================================================
``clk``        1      input      sample clock, every register loads at the rising edge
``rst_n``      1      input      asynchronous reset, active low
``code``       10     input      sample code, units in bits 9 to 5
``rtc_en``     1      input      RTC on; low gives thermometer coding from unit 0
``rtz_en``     1      input      return-to-zero mode for the sample
``test_en``    1      input      test mode, one unit on
``test_sel``   5      input      unit that test mode turns on
``unit_on``    32     output     unit bits
``bin_on``     5      output     binary bits, ``code[4:0]``, zero in test mode
``rtz_on``     1      output     ``rtz_en`` of the sample on ``unit_on`` and ``bin_on``
=============  =====  =========  ====================================================

A sample is captured at one CLK rising edge and its outputs are loaded at the
next, so the outputs change only at rising edges and hold for a whole period.

==============================================================  ===========  ================================
Register                                                        After reset  Loads at CLK rising
==============================================================  ===========  ================================
input: ``code_q``, ``rtc_q``, ``rtz_q``, ``test_q``, ``sel_q``  0            the inputs
``pointer``, ``count``                                          0            by the pointer rule below
``lfsr``                                                        ``SEED``     its leap, once a period
output: ``unit_on``, ``bin_on``, ``rtz_on``                     0            the sample in the input register
==============================================================  ===========  ================================

Pointer rule
------------

Code k selects the k units P, P+1, ... P+k-1 round the ring from a start
pointer P. P holds for a randomization period of 4 samples and is then
replaced by the low W bits of a 16-bit LFSR, x^16 + x^14 + x^13 + x^11 + 1,
shifting right. W is 5 for the 32-unit ring and 3 for the 8-element instance.

At each replacement the LFSR steps W times in one clock. The RTL computes this
leap-forward state as W applications of the one-step function in a row; only
the W new feedback bits need gates, and the other bits are the old state
shifted down by W. The new pointer is the low W bits of the state after the
leap, which are bits 2W-1 to W of the state before it. Consecutive pointers
are therefore made of disjoint bits of the sequence. With one step a period,
as in the first version, each pointer was the previous one shifted by one bit,
and only two units could follow any pointer.

The LFSR cannot reach all zeros. The polynomial is maximal length, so one step
maps the 65535 nonzero states onto each other, and so does a leap of W steps.
Reset loads SEED, which the RTL refuses at elaboration when it is zero. With
W = 5 the LFSR is back at its seed after 13107 replacements, which are 65535
single steps.

==========  ==========  ================================================
Parameter   Default     Meaning
==========  ==========  ================================================
N           32          ring size, a power of two; W is log2 N
SEED        16'hACE1    LFSR reset value, nonzero
==========  ==========  ================================================

Seed of the 8-element instance
------------------------------

The selection example of the Maitrim specification runs codes 7, 4, 5, 2 and
6 on 8 elements from P = 0 and needs 6 as the first new pointer. That pointer
is bits 5 to 3 of the seed, since the first replacement leaps three steps
from it. The 8-element bench therefore takes the default seed 0xACE1 and sets
bits 5 to 3 to 110, which gives 0xACF1 (``RING8_SEED``). The seed 0xACE6 of
the one-step rule would now give pointer 4. The bench checks the first
pointer of its seed before it builds anything.

On the 32-unit ring with the default seed, the first two pointers are 7 and
11, bits 9 to 5 and bits 14 to 10 of 0xACE1.

Return-to-zero mode
-------------------

``rtz_en`` is captured with ``code`` and moves through the output register
beside it as ``rtz_on``, so every output period is wholly in one mode. It
follows ``rtz_en`` in RTC, thermometer and test samples alike and has no
effect on the selection, the pointer or the LFSR. Reset clears ``rtz_q`` and
``rtz_on``. After the release, the first rising edge loads the cleared input
register, so ``rtz_on`` stays low until the second edge, even when ``rtz_en``
is already high.

Encoder bench
-------------

The encoder bench (``make encoder-bench``) compares the RTL with
``RegisteredEncoder`` of ``maitrim/rtc.py`` cycle by cycle on Icarus through
cocotb. That class holds the input and output registers around the rule, so
the bench checks the latency and the reset values as well as the selection.
Samples are applied at CLK falling, and the outputs are compared at the next
falling edge. ``rtz_en`` changes in mid-stream in ``random_mixed`` and
``rtz_switching``, inside the test-mode sweeps of ``test_mode``, and is held
high into every reset of ``reset_mid_period``.

The reset testbench (``benches/encoder/tb_reset.sv``) holds reset with every
input unknown, counts output bits that are x or z as ``reset_unknown``, and
checks that ``rtz_on`` is low in reset and at the first edge after the
release, and then follows ``rtz_en`` by two edges. Those ``rtz_on`` checks
are added to ``checks`` and ``failures``.

Results
-------

The successor test in ``tests/test_rtc.py`` runs the Python reference on the
32-unit ring over one whole LFSR sequence from seed 0xACE1 and counts the
distinct pointers that follow each pointer, the last one followed by the
first. The same count for one step a period is kept beside it for comparison.

==============================================  ================  ==============
Figure                                          Leap of 5 steps   One step
==============================================  ================  ==============
Replacements until the LFSR is at its seed      13107             65535
Distinct successors of each of the 32 pointers  32                2
Occurrences of each pointer                     384 to 435        2047 to 2048
Ordered pointer pairs that occur                1024              64
Occurrences of each of those pairs              4 to 24           1023 to 1024
==============================================  ================  ==============

The first line below comes from
``signoff sim signoff/maitrim.toml encoder --corner tt -j 1``. The other
lines were run on copies of the tree: the same command with the planted fault
(``tests/faults/pointer_period_3.patch``) applied, ``make encoder-gate-bench``
on the mapped netlist, and ``make encoder-bench`` with the leap cut to one
step. All four runs include the ``rtz_on`` checks.

===========================================  ========  ======  =============
Run                                          failures  checks  reset_unknown
===========================================  ========  ======  =============
Encoder bench, RTL                           0         4879    0
Encoder bench, mapped netlist (32 units)     0         4565    0
Planted fault, period of 3 samples           2322      4879    0
RTL with one step a period                   2265      4879    0
===========================================  ========  ======  =============

``make synth`` maps the 32-unit encoder to 472 kit cells, 80 of them
flip-flops, and no latch. The one-step version, synthesised in the same way,
took 449. ``synth/netlist_spice.py`` then writes the transistor-level
subcircuit ``rtc_encoder`` in ``build/synth/rtc_encoder.spice``. Its ports
follow the RTL, each bus MSB first, and end with the supplies:

.. code-block:: text

   clk rst_n code_9 ... code_0 rtc_en rtz_en test_en test_sel_4 ... test_sel_0
   unit_on_31 ... unit_on_0 bin_on_4 ... bin_on_0 rtz_on VDD VSS

The first form of the leap, a loop in an ``always_comb`` block, simulated
correctly, but Icarus printed "constant selects in always_* processes are not
fully supported" once for each step at every build, the d_cosim image
included. Icarus cannot narrow the sensitivity of such a block when it calls
a function on part-selects. The loop now sits in a function that a continuous
assignment calls, and the build is quiet.

Stimulus player
---------------

The full-DAC decks run the encoder in Icarus through ngspice's ``d_cosim``,
wrapped in ``benches/cosim/encoder_player.sv``, which reads one hex word a
line from the file given as ``+stimulus:FILE`` and applies one word a clock.
``maitrim/stimulus.py`` writes these files.

==========  ==============
Word bits   Input
==========  ==============
17          ``rtz_en``
16          ``rtc_en``
15          ``test_en``
14 to 10    ``test_sel``
9 to 0      ``code``
==========  ==============

The player stops on a word of 2^18 or more. Its outputs are two ports,
because the ngspice shim moves at most 32 bits through one port. A deck's
output vector must therefore list ``unit_on`` 31 to 0 and then ``bin_on`` 4
to 0 and ``rtz_on`` (``DU31`` ... ``DU0 DB4`` ... ``DB0 DRTZ``).

You check this wiring with ``make cosim-smoke``. It sets ``rtz_en`` in two
of the words of ``tests/cases/cosim_smoke.hex``, a code and a test sample,
and compares ten unit and binary bits and ``rtz_on`` at six clock periods.
Run in a copy of the tree on the current RTL, it gave ``smoke errors = 0``.
