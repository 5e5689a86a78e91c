Output noise
============

The model adds noise to its per-sample output currents as seeded Gaussian
samples. Their size comes from the noise deck, which the spectrum bench runs for
every sample through ``maitrim/noise.py`` (``python3 -m maitrim.noise`` runs it
alone and prints more). It runs a small-signal ``.noise`` analysis of the bias mirror, the cell array
and the loads held at one code, and turns the differential output voltage noise
into differential output current noise. ngspice has no periodic noise analysis
and its devices are silent in a transient, so every figure on this page is an
estimate from ``.noise`` of the static circuit. Switching noise, clock jitter
and sampled noise are not in it.

Noise deck
----------

The deck (``benches/noise.sp``) is built like the mismatch deck of the
linearity bench. The reference is 32 uA into IREF from AVDD with 1 Gohm and
1 pF across the source, trim code 16 reaches the TRIM pins through sg13g2_buf_2
cells, and the output currents are read by 0 V sources between AVDD and RTOPP
and RTOPN. Every switch gate is held at AVDD or AVSS by a source, as the latch
drivers hold it with RTC off. The 1 pF output loads are left out, since with
them the output pole lies near 500 MHz, far above the band, and the model
applies its own settling. IREF carries ``ac 1`` because ``.noise`` needs an input source, but
the input-referred noise is not used.

The reference is an ideal current source with only 1 Gohm across it, so the
noise of the reference that you feed into IREF is not in the estimate. The
mirror passes that noise to the output with a gain of about 33 (1055 uA over
32 uA) inside the bias bandwidth, so a reference of 2 pA/sqrt(Hz) would add
about 66 pA/sqrt(Hz) at low frequency, more than the array makes. Add your
reference's noise to the figures below.

The deck runs without KLU, because KLU breaks ``.noise``. One ngspice run holds
two code states, set by alterparam and reset:

=========  =====  ===========================================================
State      Code   Switches on OUTP
=========  =====  ===========================================================
full       1023   Units 0 to 30 and every binary cell (unit 31 on OUTN)
mid        512    Units 0 to 15 (the other units and the binary cells on OUTN)
=========  =====  ===========================================================

Full scale is code 1023 as the encoder sets it, not every cell on OUTP, so
that the OUTN load also carries current and its resistance can be read. For
each state the deck takes an operating point, sweeps ``.noise`` of
``v(outp, outn)`` at 10 points a decade from 1 kHz to 100 MHz, and lists every
noise generator at 10 kHz and at 1 MHz. It writes these files in the run
folder:

====================================  =========================================
File                                  Contents
====================================  =========================================
``noise_op.txt``                      Each state's load currents, the load
                                      resistances from their drop and current,
                                      and VBN
``noise_1023.txt``                    Frequency and output noise density in
                                      V/sqrt(Hz) at code 1023, from wrdata
``noise_512.txt``                     The same at code 512
``noise_sources_<code>_10k.txt``      Every device's and every generator's
                                      output density at 10 kHz
``noise_sources_<code>_1meg.txt``     The same at 1 MHz
====================================  =========================================

Estimate
--------

``maitrim/noise.py`` reads these files into a ``NoiseEstimate``. The
differential output current density of a state is the voltage density divided
by the mean of the two load resistances of that state. Band figures integrate
the power density from fs/8192 (6103.5 Hz) to fs/2 (25 MHz) at fs = 50 MHz,
each interval taken as a straight line in log-log as ngspice does, so a flat
density and a 1/f density integrate exactly. ``rms_a(low_hz, high_hz, state)``
gives any other band.

The bias noise that leads at full scale reaches the output in proportion to the
output's distance from mid scale. A full-scale sine has half its peak square as
its mean square, so the SNR figure sets the sine's power (amplitude equal to
the OUTP current at code 1023) against the mean of the full and mid scale noise
powers over the band. ``model_rms_a()`` gives the rms of that mean, for the
model's per-sample noise (77.75 nA at tt, 68.98 nA at slow and
86.53 nA at fast). The band leaves out the noise below fs/8192, which falls into
the DC bin of an 8192-sample record.

The bench prints these figures:

=============================  ==============================================
Figure                         Meaning
=============================  ==============================================
noise_density_fs_pa_rthz       Current noise density at 1 MHz, code 1023
noise_rms_fs_na                Current noise over the band, code 1023
noise_density_mid_pa_rthz      Current noise density at 1 MHz, code 512
noise_rms_mid_na               Current noise over the band, code 512
load_p_ohm, load_n_ohm         Load resistances at code 512
noise_snr_db                   SNR of a full-scale sine over the band
=============================  ==============================================

The bench fails when ngspice fails, when an operating point ends in a
transient, when a file, a state or a value is missing, when a line can't be
read, when a density is not a number or negative, and when the loads' thermal
generators give less than 0.9 or more than 1.1 of 4kT(Rp + Rn) at either listed
frequency.

Results
-------

These figures come from ``python3 -m maitrim.noise`` run by ``signoff sim`` at
each corner on 22 December 2026, from a working configuration that held it
beside the library, cell and spice sections of ``signoff/maitrim.toml``, so the
cell array is its extracted layout. They are estimates from ``.noise`` of the
circuit held at one code. In the clean-clone run that the datasheet quotes,
the spectrum bench's 20 samples at tt gave 29.3 to 29.7 pA/sqrt(Hz) at 1 MHz
and code 1023.

===============================  ========  ========  ========  ===========
Figure                           tt        slow      fast      Unit
===============================  ========  ========  ========  ===========
Density at 1 MHz, code 1023      29.51     28.27     29.59     pA/sqrt(Hz)
Density at 10 kHz, code 1023     82.60     78.72     83.98     pA/sqrt(Hz)
Band noise, code 1023            84.24     75.87     92.16     nA rms
Density at 1 MHz, code 512       14.27     12.42     16.21     pA/sqrt(Hz)
Density at 10 kHz, code 512      27.80     26.78     28.77     pA/sqrt(Hz)
Band noise, code 512             70.65     61.32     80.52     nA rms
Load resistance                  250.155   272.079   228.879   ohm
SNR of a full-scale sine         79.38     80.43     78.43     dB
ngspice CPU time                 6.3       27.3      5.2       s
===============================  ========  ========  ========  ===========

The slow corner takes longer because each of its operating points needs about
140 Newton iterations, and every ``.noise`` analysis solves its own operating
point. A second run at slow took 30.0 s, and four runs at tt took 6.3 to 7.4 s. The
SNR lies about 17 dB above the 62 dB of an ideal 10-bit quantizer.

At code 512 the loads lead. At 1 MHz they give 67 % of the noise power at tt
and the array sources (channel thermal and induced gate noise) give 32 %. At
10 kHz the 1/f noise of the rppd loads leads with 57 %, followed by the flicker
noise of the array sources. The bias mirror gives less than 1 %, since its
noise reaches OUTP and OUTN almost equally at mid scale.

At code 1023 the bias mirror leads with 77 % of the noise power at 1 MHz and
84 % at 10 kHz. The three fixed source devices of the diode (xsrcfixa, xsrcfixb
and xsrcfixc) give 20 % each at 1 MHz, followed by the trim segments and the
rppd link to VBN (4 %). Their noise is copied into every unit and, at full
scale, almost all of it reaches OUTP. It falls off above a few hundred kilohertz,
to half its 250 kHz power near 750 kHz, which fits the array's gate capacitance
on VBN, so from about 8 MHz up the two states have nearly the same density. The
band noise of the two states therefore differs far less than their density at
1 MHz. The OUTP load's 1/f noise, driven by the full 1 mA, is 11 % of the power
at 10 kHz. The same order holds at slow and fast.

Load thermal noise
------------------

The rppd loads use the kit's r3_cmc model, and they do make thermal noise. The
thermal generators of the two loads (the body and both end resistances) give
1.000 of 4kT(Rp + Rn) at the output at 10 kHz and at 1 MHz, in both states, at
tt, slow and fast. As a differential current this is 11.5 pA/sqrt(Hz) at tt
(57.6 nA rms over the band), 9.7 at slow and 13.5 at fast. The loads also make
1/f noise that grows with their current.
