Static linearity
================

The static DNL and INL of Maitrim are assembled by the model from the currents
of the transistor cells. The linearity bench (``python3 -m maitrim.linearity``)
runs the mismatch deck once for each mismatch sample, hands the cell currents
to ``maitrim/model.py`` and prints the worst DNL and INL over all 1024 codes,
with RTC off and before trim, as the Maitrim specification asks in its binding
rows.

Mismatch deck
-------------

The deck (``benches/mismatch.sp``) holds the bias mirror, the cell array and
the load resistors on transistors, with the kit's mismatch models when signoff
runs a sample. The reference is 32 uA into IREF from AVDD, with 1 Gohm and 1 pF
across the source, and trim code 16 reaches the TRIM pins through sg13g2_buf_2
cells on DVDD. Every switch gate is held at AVDD or AVSS by a source, which are the
levels that the latch drivers hold. The output currents are read by 0 V sources
between AVDD and RTOPP and RTOPN. The 1 pF output loads are left out, since the
deck takes operating points only.

One ngspice run takes 40 operating points with alterparam and reset, and
signoff keeps the sample's mismatch across them:

=============  ==========================================================
Point          Switch state
=============  ==========================================================
-1             Every cell on OUTN
0 to 31        Unit u alone on OUTP
32 to 36       Binary cell of bit b (32 + b) alone on OUTP
repeat         Every cell on OUTN again
raised         Every cell on OUTN with IREF raised by 1 %
=============  ==========================================================

The repeat point must give the first reading within 1e-6 of full scale, so a
mismatch draw that changed within the run is caught. The raised point gives
gm/ID of the array sources from the change of the full-scale current and of
VBN. The deck writes ``mismatch.txt`` in the run folder. The bench fails when
ngspice fails, when an operating point ends in a transient, when a point or a
value is missing, or when OUTP plus OUTN at a point strays from the all-off
total by more than 1e-5 of full scale.

Assembly
--------

Each cell current is its OUTP reading less the reading with every cell on OUTN.
With units :math:`I_u` (u = 0 to 31) and binary cells :math:`I_b` (b = 0 to 4),
plain thermometer coding gives

.. math::

   I(c) = \sum_{u=0}^{\lfloor c/32 \rfloor - 1} I_u + \sum_{b=0}^{4} c_b I_b

where :math:`c_b` is bit b of the code. The unit selection comes from the
encoder's rule in ``maitrim/rtc.py`` with RTC off, so unit 31 is never used.
The endpoint line sets the LSB, and DNL and INL are read in that LSB:

.. math::

   \mathrm{LSB} = \frac{I(1023) - I(0)}{1023}, \qquad
   \mathrm{INL}(c) = \frac{I(c) - I(0)}{\mathrm{LSB}} - c, \qquad
   \mathrm{DNL}(c) = \frac{I(c) - I(c-1)}{\mathrm{LSB}} - 1

dnl_lsb and inl_lsb are the largest magnitudes over the codes. The unit sigma is
the standard deviation of the 32 units over their mean. Each binary cell's
error is its current against its share of the mean unit,
:math:`I_b / (2^b \bar{I}_u / 32) - 1`.

Output conductance
------------------

Each cell is read alone on OUTP, with OUTP a few millivolts below AVDD, while at
a high code OUTP sits up to 0.26 V lower. The output curve deck
(``benches/output_curve.sp``) gives the current of the 32 units together and of
the 5 binary cells together against the OUTP voltage. It holds the same bias
mirror, cell array and loads as the mismatch deck, drives the top of the OUTP
load from AVDD plus a swept offset, and so sweeps OUTP through its own load over
0.43 V below AVDD to 0.07 V above it. The same sweep gives the two load
resistances at about full-scale current. The model refers each cell's reading
to its group's curve at the voltage where it was taken, and solves each output
for its own voltage:

.. math::

   I_P = I_{leak} + \sum_{on} I_i \frac{I_g(V_P)}{I_g(V_i)}, \qquad
   V_P = V_{AVDD} - R_P I_P

and OUTN alike with the cells that are off. The bench prints the group's
conductance at full scale. At tt it is 4.8 nS for the 32 units (about 209
Mohm), so the curve bows by about 0.0003 LSB at mid scale
(:math:`g R I_{FS} / 4` over one LSB). The static transfer, DNL and
INL include this term since the output curve deck was added, and the deck adds
about 6 s to a sample.

Pelgrom estimate
----------------

The bench estimates the unit sigma from the kit's mismatch coefficients for
sg13_hv_nmos (7 mV um on VT, 0.5 % um on beta, 3 nm on W and on L). Each source
device of W by L (read from ``spice/source_array.sp``) varies by

.. math::

   \sigma_{part}^2 = \left(\frac{g_m}{I_D}\right)^2 \frac{A_{VT}^2}{WL}
   + \frac{A_\beta^2}{WL} + \left(\frac{\Delta W}{W}\right)^2
   + \left(\frac{\Delta L}{L}\right)^2

and a unit of four equal parts varies by half of that. The cascodes are left
out, because their mismatch reaches the output only through the source's
output conductance. A sample fails when its units are all equal (no mismatch
applied) or when the unit sigma is more than 1.5 times the estimate, or less
than 1/1.5 of it.

Results
-------

Since the cell array was drawn, the bench simulates its extraction. In the
clean-clone CI run of 22 December 2026 on the extracted array, the worst of the
20 samples is a DNL of 0.309 LSB (sample 16) and an INL of 0.504 LSB (sample 13),
with a unit sigma of 0.145 to 0.249 % against the Pelgrom estimate of 0.193 %.
The table below is older. Its figures come from ``signoff sim
signoff/maitrim.toml linearity --corner tt --samples 20 -j 1`` on the schematic
array, before the layout existed, at 3.3 V and 27 C. gm/ID of the array is
4.56 /V (2 ID/gm of 438 to 439 mV) in every sample.

======================  ===========  ===========  ===========  ==================
Figure                  Least        Greatest     Sigma        Limit
======================  ===========  ===========  ===========  ==================
dnl_lsb                 0.135        0.344        0.046        at most 0.7
inl_lsb                 0.177        0.584        0.094        at most 1.0
unit_sigma_pct          0.167        0.261        0.022
pelgrom_sigma_pct       0.1929       0.1934
binary0_error_pct       -2.32        1.92         1.16
binary1_error_pct       -1.73        0.62         0.64
binary2_error_pct       -0.84        0.84         0.45
binary3_error_pct       -0.81        0.67         0.36
binary4_error_pct       -0.70        0.47         0.27
======================  ===========  ===========  ===========  ==================

The limits are the specification's, on the worst of 20 samples. Both are met,
with the worst DNL (0.344 LSB into code 512) in sample 1 and the worst INL
(0.584 LSB at code 858) in sample 12. Each sample draws its own mismatch from a
fixed seed, so the cells differ from sample to sample, and a rerun gives the
same figures:

======  =======  =======  ==========  =========  ================================
Sample  DNL      INL      Sigma %     Sigma to   Lowest and highest unit, uA
                                      estimate   (unit)
======  =======  =======  ==========  =========  ================================
1       0.344    0.403    0.196       1.01       31.770 (3), 32.068 (15)
2       0.176    0.399    0.185       0.96       31.896 (25), 32.135 (2)
3       0.135    0.177    0.175       0.91       31.867 (28), 32.057 (27)
4       0.190    0.348    0.201       1.04       31.879 (16), 32.167 (28)
5       0.181    0.285    0.203       1.05       31.916 (2), 32.195 (1)
6       0.162    0.224    0.205       1.06       31.921 (22), 32.187 (14)
7       0.204    0.389    0.196       1.02       31.826 (21), 32.100 (7)
8       0.140    0.325    0.195       1.01       31.807 (11), 32.053 (30)
9       0.150    0.288    0.206       1.07       31.776 (16), 32.050 (22)
10      0.187    0.219    0.186       0.96       31.866 (13), 32.132 (8)
11      0.198    0.261    0.167       0.86       31.833 (21), 32.051 (13)
12      0.220    0.584    0.261       1.35       31.851 (27), 32.195 (14)
13      0.155    0.270    0.225       1.17       31.936 (1), 32.232 (31)
14      0.208    0.305    0.220       1.14       31.797 (31), 32.121 (0)
15      0.146    0.307    0.183       0.95       31.919 (17), 32.130 (27)
16      0.201    0.413    0.211       1.09       31.929 (18), 32.244 (11)
17      0.213    0.296    0.173       0.90       31.914 (8), 32.158 (2)
18      0.188    0.207    0.182       0.94       31.810 (0), 32.081 (22)
19      0.143    0.252    0.180       0.93       31.869 (15), 32.115 (20)
20      0.141    0.388    0.202       1.05       32.028 (4), 32.285 (27)
======  =======  =======  ==========  =========  ================================

The unit sigma stays within 0.86 and 1.35 times the Pelgrom estimate. The
binary cells' spread over the samples agrees with the estimate for each cell:

=====  ==========  ==================  ================  ===============
Bit    Width um    Nominal error %     Sigma over 20     Pelgrom sigma %
                                       samples %
=====  ==========  ==================  ================  ===============
0      1.11        -0.158              1.16              1.06
1      2.11        -0.202              0.64              0.76
2      4.07        +0.100              0.45              0.54
3      7.92        +0.001              0.36              0.39
4      2 x 7.92    +0.001              0.27              0.27
=====  ==========  ==================  ================  ===============

The nominal errors come from ``signoff sim signoff/maitrim.toml linearity
--corner tt --samples 0``. That run has no mismatch, so the bench prints the
cells and then fails on purpose with equal units. The narrow binary sources are
within 0.21 % of their share at tt, so their width correction holds. The
untrimmed full scale of the nominal run is 1023.32 uA.

Run time
--------

A sample took 32 to 47 s of CPU (36 s on average), nearly all of it in
ngspice, and the 20 samples took 12 minutes on one core of a loaded machine. Most of the 0.85 s that a point takes goes
to the reset, which re-expands the whole netlist with the kit's model
parameters. The operating point itself takes about 50 Newton iterations of 2.5
ms. A trial with ``alter`` on the gate sources in place of alterparam and
reset, which re-expands nothing, took 7.5 s for 33 points without mismatch.

Design failures
---------------

Operating points through gmin stepping
   The first deck started every operating point from zero. ngspice went through
   dynamic gmin stepping at each point (about 400 iterations and 2 s), and with
   KLU one point failed, fell back to a transient and stopped with a time step
   too small. Node guesses on IREF, VBN, VCASN, OUTP and OUTN cut a point to
   about 50 iterations. Two samples of 20 (9 and 14) still went through gmin
   stepping at almost every point and took 100 and 128 s, because direct Newton
   needed 128 iterations there and the default limit is 100. The deck now
   allows 400 iterations, and every point of the 20 samples is solved directly.

Wrong cell currents after gmin stepping
   In those two samples, one or two points ended where OUTP plus OUTN missed the
   all-off total by 2.3e-4 and 4.4e-4 of full scale, although ngspice reported
   no failure. Unit 16 of sample 9 read 1.5 % low and unit 1 of sample 14 read
   0.76 % low, which raised their unit sigma to 0.259 and 0.256 % (0.206 and
   0.220 % when solved directly) and the DNL of sample 9 from 0.150 to 0.342
   LSB. Every cell current reaches one output or the other, so the bench now
   fails a sample when a point's sum strays by more than 1e-5 of full scale.
   Solved points stay within 1.7e-7.

KLU ignored after reset
   ``option klu`` in the control section had no effect on the points after a
   reset, which re-reads the netlist, and SPARSE was used. The option is now a
   ``.option`` line of the deck.

Six digits from echo
   ``echo`` prints a vector with six digits, which leaves VBN at 10 uV and the
   gm/ID step at 0.5 %. The deck writes its values with ``print``, which follows
   numdgt.
