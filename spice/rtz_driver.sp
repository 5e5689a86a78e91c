* RTZ driver
.subckt rtz_driver DVDD DVSS AVDD AVSS CLK RST_N D ISO RZ

* Invert clock
XCKN clkb CLK DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCKP clkb CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Sample D while CLK is high
XT1N m CLK D DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1P m clkb D DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Clear through the forward NAND
XM1N mb m mn DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2N mn RST_N DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1P mb m DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2P mb RST_N DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Hold while CLK is low
XM3N mf mb DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P mf mb DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2N m clkb mf DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2P m CLK mf DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Open the RTZ phase while CLK is low
* A NOR of mb and CLK. The held master does not move at CLK falling, so the phase
* has no glitch at either edge, which a slave output racing clkb would give.
XR1P rn mb DVDD DVDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XR2P r CLK rn DVDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XR1N r mb DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR2N r CLK DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Drive the level shifter
XB1N rb r DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1P rb r DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2N rr rb DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2P rr rb DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Shift to AVDD
* As in the latch driver: the pull-downs see only DVDD on the gate and must beat the
* pull-ups at 3.6 V in the ss corner. l1 falls fast as the RTZ phase opens.
XL1N l1 rr AVSS AVSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XL2N l2 rb AVSS AVSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XL1P l1 l2 AVDD AVDD sg13_hv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2P l2 l1 AVDD AVDD sg13_hv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Taper to the line drivers
* Each stage is skewed toward the edge that opens the RTZ phase: g1 and g3 rise, g2 falls.
XG1P g1 l1 AVDD AVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XG1N g1 l1 AVSS AVSS sg13_hv_nmos w=0.75u l=0.45u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XG2P g2 g1 AVDD AVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XG2N g2 g1 AVSS AVSS sg13_hv_nmos w=6u l=0.45u ng=2 as=1.56p ad=1.02p ps=9.36u pd=4.68u
XG3P g3 g2 AVDD AVDD sg13_hv_pmos w=20u l=0.45u ng=4 as=4.2p ad=3.4p ps=26.72u pd=21.36u
XG3N g3 g2 AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Drive ISO
* The pull-down takes the 2.2 pF line below the isolation threshold in well under 0.3 ns.
* The pull-up is weak on purpose: ISO rises over about 2.5 ns, since a fast rise couples
* through the isolation devices' overlap into outputs that carry no current yet.
XISON ISO g3 AVSS AVSS sg13_hv_nmos w=60u l=0.45u ng=10 as=11.22p ad=10.2p ps=82.44u pd=68.8u
XISOP ISO g3 AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Sense ISO's own level
* z4 is low while ISO is below about 2.2 V, so RZ falls only as ISO rises to where the
* isolation devices conduct, at every corner. A weak, long pull-down puts the first
* inverter's threshold high, and a small second stage keeps its load light, since a 20 fF
* load made RZ fall 1.6 ns after ISO had risen.
XZ1P z1 ISO AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XZ1N z1 ISO AVSS AVSS sg13_hv_nmos w=0.31u l=2u ng=1 as=0.1054p ad=0.1054p ps=1.3u pd=1.3u
XZ2P z2 z1 AVDD AVDD sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XZ2N z2 z1 AVSS AVSS sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XZ3P z3 z2 AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ3N z3 z2 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XZ4P z4 z3 AVDD AVDD sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XZ4N z4 z3 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Raise RZ from the logic as the RTZ phase opens, and keep it up until ISO is up
* A NAND of g2 and z4. Through the chain alone RZ rose 1 ns after ISO fell at ss and 105 C,
* and with neither device conducting S fell to 0.86 V.
XRZP1 RZ g2 AVDD AVDD sg13_hv_pmos w=16u l=0.45u ng=4 as=3.4p ad=2.72p ps=23.36u pd=17.36u
XRZP2 RZ z4 AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRZN1 RZ z4 rzn AVSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRZN2 rzn g2 AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
