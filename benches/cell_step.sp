* Maitrim cell step

.include spice/maitrim_dac.sp

* Supplies, the bench logic's own apart
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VBDVDD bdvdd 0 {dvdd}

* Output current sense outside the IP
VSENSEP avdd rtopp 0
VSENSEN avdd rtopn 0

* Reference current, like a cascoded PMOS mirror
IREF avdd iref 32u
RREF avdd iref 1g
CREF avdd iref 1p

* Trim code 16 through kit buffers
VTRIMHIGH trimhigh 0 {dvdd}
XBT4 trim4 trimhigh bdvdd 0 sg13g2_buf_2
XBT3 trim3 0 bdvdd 0 sg13g2_buf_2
XBT2 trim2 0 bdvdd 0 sg13g2_buf_2
XBT1 trim1 0 bdvdd 0 sg13g2_buf_2
XBT0 trim0 0 bdvdd 0 sg13g2_buf_2

* Clock and reset through kit buffers
* RST_N is low through the operating point, so every cell starts on OUTN, and rises
* before the first CLK rising edge.
VCLK clksrc 0 pulse(0 {dvdd} 10n 100p 100p 9.9n 20n)
VRST rstsrc 0 pwl(0 0 4n 0 4.1n {dvdd})
XBCLK clk clksrc bdvdd 0 sg13g2_buf_2
XBRST rst_n rstsrc bdvdd 0 sg13g2_buf_2

* Cell inputs, moved at CLK rising like the encoder register
* A cell follows its input at the CLK falling edge 10 ns later. Units 1 to 15 go to
* OUTP at 20 ns, so that both outputs and the switch drains sit at mid-scale, where
* the major carry toggles. Binary cell b is on from 40 + 40 b ns for one period and
* unit 0 from 240 ns. Every cell toggles at 280 ns and back at 300 ns, which times
* each pair's gates at a turn-on and a turn-off while the outputs stay near mid-scale.
* Units 16 to 23 then turn on together at 320 ns and off at 340 ns, a step of 256 codes
* across mid-scale like the largest steps of a full-scale tone.
VDU0 du0 0 pwl(0 0 230n 0 230.1n {dvdd} 250n {dvdd} 250.1n 0 270n 0 270.1n {dvdd} 290n {dvdd} 290.1n 0)
VDMID dmid 0 pwl(0 0 10n 0 10.1n {dvdd} 270n {dvdd} 270.1n 0 290n 0 290.1n {dvdd})
VDHIGH dhigh 0 pwl(0 0 270n 0 270.1n {dvdd} 290n {dvdd} 290.1n 0)
VDGROUP dgroup 0 pwl(0 0 270n 0 270.1n {dvdd} 290n {dvdd} 290.1n 0 310n 0 310.1n {dvdd} 330n {dvdd} 330.1n 0)
VDB0 db0 0 pwl(0 0 30n 0 30.1n {dvdd} 50n {dvdd} 50.1n 0 270n 0 270.1n {dvdd} 290n {dvdd} 290.1n 0)
VDB1 db1 0 pwl(0 0 70n 0 70.1n {dvdd} 90n {dvdd} 90.1n 0 270n 0 270.1n {dvdd} 290n {dvdd} 290.1n 0)
VDB2 db2 0 pwl(0 0 110n 0 110.1n {dvdd} 130n {dvdd} 130.1n 0 270n 0 270.1n {dvdd} 290n {dvdd} 290.1n 0)
VDB3 db3 0 pwl(0 0 150n 0 150.1n {dvdd} 170n {dvdd} 170.1n 0 270n 0 270.1n {dvdd} 290n {dvdd} 290.1n 0)
VDB4 db4 0 pwl(0 0 190n 0 190.1n {dvdd} 210n {dvdd} 210.1n 0 270n 0 270.1n {dvdd} 290n {dvdd} 290.1n 0)

* Mode input, NRZ; the spectrum bench sets it high for the RTZ run
VRTZ rtzsrc 0 0
XBRTZ rtz rtzsrc bdvdd 0 sg13g2_buf_2

* Logic output drivers
XBU31 u31 dhigh bdvdd 0 sg13g2_buf_2
XBU30 u30 dhigh bdvdd 0 sg13g2_buf_2
XBU29 u29 dhigh bdvdd 0 sg13g2_buf_2
XBU28 u28 dhigh bdvdd 0 sg13g2_buf_2
XBU27 u27 dhigh bdvdd 0 sg13g2_buf_2
XBU26 u26 dhigh bdvdd 0 sg13g2_buf_2
XBU25 u25 dhigh bdvdd 0 sg13g2_buf_2
XBU24 u24 dhigh bdvdd 0 sg13g2_buf_2
XBU23 u23 dgroup bdvdd 0 sg13g2_buf_2
XBU22 u22 dgroup bdvdd 0 sg13g2_buf_2
XBU21 u21 dgroup bdvdd 0 sg13g2_buf_2
XBU20 u20 dgroup bdvdd 0 sg13g2_buf_2
XBU19 u19 dgroup bdvdd 0 sg13g2_buf_2
XBU18 u18 dgroup bdvdd 0 sg13g2_buf_2
XBU17 u17 dgroup bdvdd 0 sg13g2_buf_2
XBU16 u16 dgroup bdvdd 0 sg13g2_buf_2
XBU15 u15 dmid bdvdd 0 sg13g2_buf_2
XBU14 u14 dmid bdvdd 0 sg13g2_buf_2
XBU13 u13 dmid bdvdd 0 sg13g2_buf_2
XBU12 u12 dmid bdvdd 0 sg13g2_buf_2
XBU11 u11 dmid bdvdd 0 sg13g2_buf_2
XBU10 u10 dmid bdvdd 0 sg13g2_buf_2
XBU9 u9 dmid bdvdd 0 sg13g2_buf_2
XBU8 u8 dmid bdvdd 0 sg13g2_buf_2
XBU7 u7 dmid bdvdd 0 sg13g2_buf_2
XBU6 u6 dmid bdvdd 0 sg13g2_buf_2
XBU5 u5 dmid bdvdd 0 sg13g2_buf_2
XBU4 u4 dmid bdvdd 0 sg13g2_buf_2
XBU3 u3 dmid bdvdd 0 sg13g2_buf_2
XBU2 u2 dmid bdvdd 0 sg13g2_buf_2
XBU1 u1 dmid bdvdd 0 sg13g2_buf_2
XBU0 u0 du0 bdvdd 0 sg13g2_buf_2
XBB4 b4 db4 bdvdd 0 sg13g2_buf_2
XBB3 b3 db3 bdvdd 0 sg13g2_buf_2
XBB2 b2 db2 bdvdd 0 sg13g2_buf_2
XBB1 b1 db1 bdvdd 0 sg13g2_buf_2
XBB0 b0 db0 bdvdd 0 sg13g2_buf_2

* DAC with 1 pF on each output
XDAC avdd 0 dvdd 0 iref clk rst_n trim4 trim3 trim2 trim1 trim0
+ u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16
+ u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0
+ b4 b3 b2 b1 b0 rtz outp outn rtopp rtopn maitrim_dac
XCP outp 0 cap_cmim w=25.8u l=25.8u
XCN outn 0 cap_cmim w=25.8u l=25.8u

* Start Newton from the reset state
.include benches/dac_start.sp

.control
save i(vsensep) i(vsensen) v(clk) v(xdac.gp0) v(xdac.gn0) v(xdac.gp1) v(xdac.gn1) v(xdac.gp2)
+ v(xdac.gn2) v(xdac.gp3) v(xdac.gn3) v(xdac.gp4) v(xdac.gn4) v(xdac.gp5) v(xdac.gn5) v(xdac.gp6)
+ v(xdac.gn6) v(xdac.gp7) v(xdac.gn7) v(xdac.gp8) v(xdac.gn8) v(xdac.gp9) v(xdac.gn9) v(xdac.gp10)
+ v(xdac.gn10) v(xdac.gp11) v(xdac.gn11) v(xdac.gp12) v(xdac.gn12) v(xdac.gp13) v(xdac.gn13)
+ v(xdac.gp14) v(xdac.gn14) v(xdac.gp15) v(xdac.gn15) v(xdac.gp16) v(xdac.gn16) v(xdac.gp17)
+ v(xdac.gn17) v(xdac.gp18) v(xdac.gn18) v(xdac.gp19) v(xdac.gn19) v(xdac.gp20) v(xdac.gn20)
+ v(xdac.gp21) v(xdac.gn21) v(xdac.gp22) v(xdac.gn22) v(xdac.gp23) v(xdac.gn23) v(xdac.gp24)
+ v(xdac.gn24) v(xdac.gp25) v(xdac.gn25) v(xdac.gp26) v(xdac.gn26) v(xdac.gp27) v(xdac.gn27)
+ v(xdac.gp28) v(xdac.gn28) v(xdac.gp29) v(xdac.gn29) v(xdac.gp30) v(xdac.gn30) v(xdac.gp31)
+ v(xdac.gn31) v(xdac.gpb0) v(xdac.gnb0) v(xdac.gpb1) v(xdac.gnb1) v(xdac.gpb2) v(xdac.gnb2)
+ v(xdac.gpb3) v(xdac.gnb3) v(xdac.gpb4) v(xdac.gnb4)

* Integrate with trapezoids at reltol=1e-4. chgtol=1e-13 keeps the small internal nodes of
* 37 latch drivers from setting the step through every CLK edge, while the outputs' charge
* keeps its reltol. Against steps of 20 ps at the default chgtol this moved unit 0's residue
* by 0.01 fC and the pairs' gate timing by 1.9 ps rms, at a sixth of the CPU time. 1 Tohm
* from every node to ground (3 pA at most) keeps the diagonal usable. Looser settings move
* the figures: reltol=1e-3, chgtol=1e-12 or trtol=20 each moved unit 0's turn-on glitch by
* 0.5 to 2.2 fC on one sample. KLU's default pivot threshold of 0.001 took a pivot near zero
* at the VBN link's inner node at the first time point and stopped there with a singular matrix;
* 0.1 makes it take the larger entry of the column. The bench runs the deck again with SPARSE
* only if KLU fails.
option klu pivrel=0.1 method=trap reltol=1e-4 chgtol=1e-13 rshunt=1e12
tran 0.1n 362n 0 2n
set wr_singlescale
set wr_vecnames
wrdata cell_step.txt i(vsensep) i(vsensen) v(clk) v(xdac.gp0) v(xdac.gn0) v(xdac.gp1) v(xdac.gn1)
+ v(xdac.gp2) v(xdac.gn2) v(xdac.gp3) v(xdac.gn3) v(xdac.gp4) v(xdac.gn4) v(xdac.gp5) v(xdac.gn5)
+ v(xdac.gp6) v(xdac.gn6) v(xdac.gp7) v(xdac.gn7) v(xdac.gp8) v(xdac.gn8) v(xdac.gp9) v(xdac.gn9)
+ v(xdac.gp10) v(xdac.gn10) v(xdac.gp11) v(xdac.gn11) v(xdac.gp12) v(xdac.gn12) v(xdac.gp13)
+ v(xdac.gn13) v(xdac.gp14) v(xdac.gn14) v(xdac.gp15) v(xdac.gn15) v(xdac.gp16) v(xdac.gn16)
+ v(xdac.gp17) v(xdac.gn17) v(xdac.gp18) v(xdac.gn18) v(xdac.gp19) v(xdac.gn19) v(xdac.gp20)
+ v(xdac.gn20) v(xdac.gp21) v(xdac.gn21) v(xdac.gp22) v(xdac.gn22) v(xdac.gp23) v(xdac.gn23)
+ v(xdac.gp24) v(xdac.gn24) v(xdac.gp25) v(xdac.gn25) v(xdac.gp26) v(xdac.gn26) v(xdac.gp27)
+ v(xdac.gn27) v(xdac.gp28) v(xdac.gn28) v(xdac.gp29) v(xdac.gn29) v(xdac.gp30) v(xdac.gn30)
+ v(xdac.gp31) v(xdac.gn31) v(xdac.gpb0) v(xdac.gnb0) v(xdac.gpb1) v(xdac.gnb1) v(xdac.gpb2)
+ v(xdac.gnb2) v(xdac.gpb3) v(xdac.gnb3) v(xdac.gpb4) v(xdac.gnb4)
.endc
.end
