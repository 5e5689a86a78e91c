* Bias mirror with full-scale trim
.subckt bias_mirror AVDD AVSS DVDD DVSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VCASN

* VBN and VCASN leave through short rppd links that carry no DC current, so
* the ports stay separate nets and add no drop
xlinkvbn IREF VBN AVSS rppd w=1u l=1u b=0
xlinkvcasn casbias VCASN AVSS rppd w=1u l=1u b=0

* Diode fingers match the array's (0.33 um by 9 um source, 0.33 um by 1 um
* cascode). 96 fingers carry IREF at code 16, three per 1 uA of the array.
* fixed part, 81 fingers in three devices
xsrcfixa midfixa IREF AVSS AVSS sg13_hv_nmos w=8.91u l=9u ng=27 as=1.742p ad=1.742p ps=19.8u pd=19.8u
xcasfixa IREF casbias midfixa AVSS sg13_hv_nmos w=8.91u l=1u ng=27 as=1.742p ad=1.742p ps=19.8u pd=19.8u
xsrcfixb midfixb IREF AVSS AVSS sg13_hv_nmos w=8.91u l=9u ng=27 as=1.742p ad=1.742p ps=19.8u pd=19.8u
xcasfixb IREF casbias midfixb AVSS sg13_hv_nmos w=8.91u l=1u ng=27 as=1.742p ad=1.742p ps=19.8u pd=19.8u
xsrcfixc midfixc IREF AVSS AVSS sg13_hv_nmos w=8.91u l=9u ng=27 as=1.742p ad=1.742p ps=19.8u pd=19.8u
xcasfixc IREF casbias midfixc AVSS sg13_hv_nmos w=8.91u l=1u ng=27 as=1.742p ad=1.742p ps=19.8u pd=19.8u

* trim segments, 2^j fingers each, removed from the diode while TRIMj is high.
* The switches only steer a gate, so they carry no current and add no error.
* segment 4
xsrctrim4 midtrim4 gate4 AVSS AVSS sg13_hv_nmos w=5.28u l=9u ng=16 as=1.102p ad=1.003p ps=12.62u pd=11.36u
xcastrim4 IREF casbias midtrim4 AVSS sg13_hv_nmos w=5.28u l=1u ng=16 as=1.102p ad=1.003p ps=12.62u pd=11.36u
xpass4 gate4 trimlow4 IREF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull4 gate4 trimhigh4 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 3
xsrctrim3 midtrim3 gate3 AVSS AVSS sg13_hv_nmos w=2.64u l=9u ng=8 as=0.6006p ad=0.5016p ps=6.94u pd=5.68u
xcastrim3 IREF casbias midtrim3 AVSS sg13_hv_nmos w=2.64u l=1u ng=8 as=0.6006p ad=0.5016p ps=6.94u pd=5.68u
xpass3 gate3 trimlow3 IREF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull3 gate3 trimhigh3 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 2
xsrctrim2 midtrim2 gate2 AVSS AVSS sg13_hv_nmos w=1.32u l=9u ng=4 as=0.3498p ad=0.2508p ps=4.1u pd=2.84u
xcastrim2 IREF casbias midtrim2 AVSS sg13_hv_nmos w=1.32u l=1u ng=4 as=0.3498p ad=0.2508p ps=4.1u pd=2.84u
xpass2 gate2 trimlow2 IREF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull2 gate2 trimhigh2 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 1
xsrctrim1 midtrim1 gate1 AVSS AVSS sg13_hv_nmos w=0.66u l=9u ng=2 as=0.2244p ad=0.1254p ps=2.68u pd=1.42u
xcastrim1 IREF casbias midtrim1 AVSS sg13_hv_nmos w=0.66u l=1u ng=2 as=0.2244p ad=0.1254p ps=2.68u pd=1.42u
xpass1 gate1 trimlow1 IREF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull1 gate1 trimhigh1 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 0
xsrctrim0 midtrim0 gate0 AVSS AVSS sg13_hv_nmos w=0.33u l=9u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xcastrim0 IREF casbias midtrim0 AVSS sg13_hv_nmos w=0.33u l=1u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xpass0 gate0 trimlow0 IREF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull0 gate0 trimhigh0 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Cascode bias: a copy of 24 fingers (about 8 uA) is mirrored by PMOS into a
* cascode replica of 24 fingers over a triode device of 6 source fingers. The
* replica runs at the array's density, so the array's source drains sit at the
* triode drop, 0.25 to 0.3 V above their saturation voltage at every corner.
xcopy mirror IREF AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=24 as=1.604p ad=1.505p ps=18.3u pd=17.04u
xmirrorin mirror mirror AVDD AVDD sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmirrorout casbias mirror AVDD AVDD sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xreplica casbias casbias replica AVSS sg13_hv_nmos w=7.92u l=1u ng=24 as=1.604p ad=1.505p ps=18.3u pd=17.04u
xtriode replica casbias AVSS AVSS sg13_hv_nmos w=1.98u l=9u ng=6 as=0.4752p ad=0.3762p ps=5.52u pd=4.26u

* Level shifters, 1.2 V to AVDD. trimhigh follows TRIMj and trimlow is its
* complement. Input NMOS 2 um / 0.45 um against a 0.3 um / 2 um PMOS keeps a
* 4:1 current margin at DVDD 1.08 V and AVDD 3.6 V.
* shifter 4
xinvp4 trimbar4 TRIM4 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn4 trimbar4 TRIM4 DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftn4 trimlow4 TRIM4 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftnb4 trimhigh4 trimbar4 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftp4 trimlow4 trimhigh4 AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshiftpb4 trimhigh4 trimlow4 AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* shifter 3
xinvp3 trimbar3 TRIM3 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn3 trimbar3 TRIM3 DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftn3 trimlow3 TRIM3 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftnb3 trimhigh3 trimbar3 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftp3 trimlow3 trimhigh3 AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshiftpb3 trimhigh3 trimlow3 AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* shifter 2
xinvp2 trimbar2 TRIM2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn2 trimbar2 TRIM2 DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftn2 trimlow2 TRIM2 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftnb2 trimhigh2 trimbar2 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftp2 trimlow2 trimhigh2 AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshiftpb2 trimhigh2 trimlow2 AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* shifter 1
xinvp1 trimbar1 TRIM1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn1 trimbar1 TRIM1 DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftn1 trimlow1 TRIM1 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftnb1 trimhigh1 trimbar1 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftp1 trimlow1 trimhigh1 AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshiftpb1 trimhigh1 trimlow1 AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* shifter 0
xinvp0 trimbar0 TRIM0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn0 trimbar0 TRIM0 DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftn0 trimlow0 TRIM0 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftnb0 trimhigh0 trimbar0 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftp0 trimlow0 trimhigh0 AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshiftpb0 trimhigh0 trimlow0 AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends
