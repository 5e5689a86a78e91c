RTC encoder
===========

The RTC encoder (``rtl/rtc_encoder.sv``) turns each 10-bit code into the 32
unit bits and the five binary bits that the latch drivers sample. It follows
the Maitrim architecture, section "RTC rule", and the Python reference
``maitrim/rtc.py`` holds the same rule for the bench and the model.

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

Results
-------

The successor test in ``tests/test_rtc.py`` runs the Python reference on the
32-unit ring over one whole LFSR sequence from seed 0xACE1 and counts the
distinct pointers that follow each pointer, the last one followed by the
first. The same count for one step a period is kept beside it for comparison.

=============================================  ================  ==============
Figure                                         Leap of 5 steps   One step
=============================================  ================  ==============
Replacements until the LFSR is at its seed     13107             65535
Distinct successors of each of the 32 pointers 32                2
Occurrences of each pointer                    384 to 435        2047 to 2048
Ordered pointer pairs that occur               1024              64
Occurrences of each of those pairs             4 to 24           1023 to 1024
=============================================  ================  ==============

The encoder bench, ``signoff sim signoff/maitrim.toml encoder --corner tt``,
compares the RTL with the Python reference cycle by cycle on Icarus and runs
the reset test. The other lines were run by hand: ``make encoder-bench`` on
copies of the tree with the planted fault applied and with the leap cut to
one step, ``make encoder-gate-bench`` on the mapped netlist, and
``make synth``.

===========================================  ========  ======  =============
Run                                          failures  checks  reset_unknown
===========================================  ========  ======  =============
Encoder bench, RTL                           0         4326    0
Encoder bench, mapped netlist (32 units)     0         4012    0
Planted fault, period of 3 samples           2126      4326    0
RTL with one step a period                   2092      4326    0
===========================================  ========  ======  =============

Synthesis maps the 32-unit encoder to 470 kit cells, 78 of them flip-flops,
and no latch; the one-step version took 449.

The first form of the leap, a loop in an ``always_comb`` block, simulated
correctly, but Icarus printed "constant selects in always_* processes are not
fully supported" once for each step at every build, the d_cosim image
included. Icarus cannot narrow the sensitivity of such a block when it calls
a function on part-selects. The loop now sits in a function that a continuous
assignment calls, and the build is quiet.
