* Latch driver
.subckt latch_driver DVDD DVSS AVDD AVSS CLK RST_N D GP GN

* Invert clock
* Minimum width, p twice n for equal edges; CLK itself drives the other TG gates
XCKN clkb CLK DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCKP clkb CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Sample D while CLK is high
* Transmission gates are minimum width, they only charge one gate input
XT1N m CLK D DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1P m clkb D DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Clear the master through its forward NAND
* Series n doubled to match the single p
XM1N mb m mn DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2N mn RST_N DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1P mb m DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2P mb RST_N DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Hold the master while CLK is low
* Minimum keeper, it is never fought
XM3N mf mb DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P mf mb DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2N m clkb mf DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2P m CLK mf DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Pass the master to the slave while CLK is low
XT3N s clkb mb DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT3P s CLK mb DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1N q s DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1P q s DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Clear the slave through its feedback NAND
* The clear sits in the feedback path so that q is held low with either
* clock phase and stays low after release. Sizes as in the master NAND.
XS2N sf q sn DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3N sn RST_N DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2P sf q DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3P sf RST_N DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4N s CLK sf DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT4P s clkb sf DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Form the complement slave node
* It takes mf while CLK is low and q while CLK is high, so that both level
* shifter inputs move one gate after the same clock edge. Minimum width.
XT5N sc clkb mf DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT5P sc CLK mf DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT6N sc CLK q DVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT6P sc clkb q DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Drive the level shifter
* Twice minimum, each drives a 3 um hv gate (about 6 fF at ss)
XB1N y s DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1P y s DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2N x sc DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2P x sc DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Shift to AVDD
* The pull-downs see only DVDD on the gate and must still beat the pull-ups
* at 3.6 V in the ss corner, so they are ten times wider than the 0.3/0.6 um
* pull-ups. They carry 104 uA against 59 uA there, at mid swing.
XL1N l1 y AVSS AVSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XL2N l2 x AVSS AVSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XL1P l1 l2 AVDD AVDD sg13_hv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2P l2 l1 AVDD AVDD sg13_hv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Drive the switch gates
* The level shifter node that falls is early and the one that rises is late.
* A 1.5 um pull-up against a 0.4 um pull-down keeps that order at the gates,
* so the gate turning on nears AVDD before the other leaves it. Larger
* inverters load l1 and l2 and made the crossing later, not higher.
XGPP GP l1 AVDD AVDD sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGPN GP l1 AVSS AVSS sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XGNP GN l2 AVDD AVDD sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGNN GN l2 AVSS AVSS sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends
