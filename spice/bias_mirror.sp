* Bias mirror with full-scale trim
.subckt bias_mirror AVDD AVSS DVDD DVSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VCASN

* VBN and VCASN leave through short rppd links that carry no DC current, so
* the ports stay separate nets and add no drop
xlinkvbn IREF VBN AVSS rppd w=1u l=1u b=0
xlinkvcasn casbias VCASN AVSS rppd w=1u l=1u b=0

* The diode is made like the array's parts (one wide finger, 9 um source,
* 1 um cascode) and counts in 24ths of a part. It holds 112 - k 24ths at trim
* code k, so 96, four parts, carry IREF at code 16. Widths are corrected for
* the narrow-finger current loss (sizing/tables/width_hv_nmos_tt.csv).
* fixed part, 81 24ths in three fingers of 27 (8.91 um nominal)
xsrcfixa midfixa IREF AVSS AVSS sg13_hv_nmos w=8.88u l=9u ng=1 as=3.019p ad=3.019p ps=18.44u pd=18.44u
xcasfixa IREF casbias midfixa AVSS sg13_hv_nmos w=8.88u l=1u ng=1 as=3.019p ad=3.019p ps=18.44u pd=18.44u
xsrcfixb midfixb IREF AVSS AVSS sg13_hv_nmos w=8.88u l=9u ng=1 as=3.019p ad=3.019p ps=18.44u pd=18.44u
xcasfixb IREF casbias midfixb AVSS sg13_hv_nmos w=8.88u l=1u ng=1 as=3.019p ad=3.019p ps=18.44u pd=18.44u
xsrcfixc midfixc IREF AVSS AVSS sg13_hv_nmos w=8.88u l=9u ng=1 as=3.019p ad=3.019p ps=18.44u pd=18.44u
xcasfixc IREF casbias midfixc AVSS sg13_hv_nmos w=8.88u l=1u ng=1 as=3.019p ad=3.019p ps=18.44u pd=18.44u

* trim segments of 2^j 24ths (16/24 of 7.92 um is 5.28 um, and so on), removed
* from the diode while TRIMj is high.
* The switches only steer a gate, so they carry no current and add no error.
* segment 4
xsrctrim4 midtrim4 gate4 AVSS AVSS sg13_hv_nmos w=5.36u l=9u ng=1 as=1.822p ad=1.822p ps=11.4u pd=11.4u
xcastrim4 IREF casbias midtrim4 AVSS sg13_hv_nmos w=5.36u l=1u ng=1 as=1.822p ad=1.822p ps=11.4u pd=11.4u
xpass4 gate4 trimlow4 IREF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull4 gate4 trimhigh4 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 3
xsrctrim3 midtrim3 gate3 AVSS AVSS sg13_hv_nmos w=2.77u l=9u ng=1 as=0.9418p ad=0.9418p ps=6.22u pd=6.22u
xcastrim3 IREF casbias midtrim3 AVSS sg13_hv_nmos w=2.77u l=1u ng=1 as=0.9418p ad=0.9418p ps=6.22u pd=6.22u
xpass3 gate3 trimlow3 IREF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull3 gate3 trimhigh3 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 2
xsrctrim2 midtrim2 gate2 AVSS AVSS sg13_hv_nmos w=1.45u l=9u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
xcastrim2 IREF casbias midtrim2 AVSS sg13_hv_nmos w=1.45u l=1u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
xpass2 gate2 trimlow2 IREF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull2 gate2 trimhigh2 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 1
xsrctrim1 midtrim1 gate1 AVSS AVSS sg13_hv_nmos w=0.76u l=9u ng=1 as=0.2584p ad=0.2584p ps=2.2u pd=2.2u
xcastrim1 IREF casbias midtrim1 AVSS sg13_hv_nmos w=0.76u l=1u ng=1 as=0.2584p ad=0.2584p ps=2.2u pd=2.2u
xpass1 gate1 trimlow1 IREF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull1 gate1 trimhigh1 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 0
xsrctrim0 midtrim0 gate0 AVSS AVSS sg13_hv_nmos w=0.38u l=9u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
xcastrim0 IREF casbias midtrim0 AVSS sg13_hv_nmos w=0.38u l=1u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
xpass0 gate0 trimlow0 IREF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull0 gate0 trimhigh0 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Cascode bias: a copy of one part (about 8 uA) is mirrored by PMOS into a
* cascode replica of one part over a triode source of a quarter part. The
* replica runs at the array's density, so the array's source drains sit at the
* triode drop, 0.25 to 0.3 V above their saturation voltage at every corner.
xcopy mirror IREF AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xmirrorin mirror mirror AVDD AVDD sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmirrorout casbias mirror AVDD AVDD sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xreplica casbias casbias replica AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xtriode replica casbias AVSS AVSS sg13_hv_nmos w=2.11u l=9u ng=1 as=0.7174p ad=0.7174p ps=4.9u pd=4.9u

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
