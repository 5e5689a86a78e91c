* Maitrim step bench

.include spice/maitrim_dac.sp
.include benches/dac_harness.sp

* Major-carry and full-scale steps, RTC off, then the same data phases in RTZ mode
* The stimulus file goes as +stimulus:FILE, since numparam would evaluate a path after an equals sign.
.model player d_cosim(simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/encoder_player.vvp" "+stimulus:$ROOT/tests/cases/step.hex"])

* Supplies, the logic's own apart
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

* Clock, reset and trim code 16
VCLK clksrc 0 pulse(0 {dvdd} 49.95n 100p 100p 9.9n 20n)
XBCLK clk clksrc bdvdd 0 sg13g2_buf_2
VRST rstsrc 0 pwl(0 0 30n 0 30.1n {dvdd})
XBRST rst_n rstsrc bdvdd 0 sg13g2_buf_2
VTRIMHI trimhi 0 {dvdd}
XBT4 trim4 trimhi bdvdd 0 sg13g2_buf_2
XBT3 trim3 0 bdvdd 0 sg13g2_buf_2
XBT2 trim2 0 bdvdd 0 sg13g2_buf_2
XBT1 trim1 0 bdvdd 0 sg13g2_buf_2
XBT0 trim0 0 bdvdd 0 sg13g2_buf_2

* DAC with 1 pF on each output
XH avdd dvdd bdvdd iref clk rst_n trim4 trim3 trim2 trim1 trim0 outp outn rtopp rtopn dac_harness
XCP outp 0 cap_cmim w=25.8u l=25.8u
XCN outn 0 cap_cmim w=25.8u l=25.8u

.control
save i(vsensep) i(vsensen) v(clk) v(avdd) v(outp) v(outn) v(xh.xdac.iso) v(xh.xdac.rz)
+ v(xh.xdac.xarray.s0) v(xh.xdac.xarray.s1) v(xh.xdac.xarray.s2) v(xh.xdac.xarray.s3)
+ v(xh.xdac.xarray.s4) v(xh.xdac.xarray.s5) v(xh.xdac.xarray.s6) v(xh.xdac.xarray.s7)
+ v(xh.xdac.xarray.s8) v(xh.xdac.xarray.s9) v(xh.xdac.xarray.s10) v(xh.xdac.xarray.s11)
+ v(xh.xdac.xarray.s12) v(xh.xdac.xarray.s13) v(xh.xdac.xarray.s14) v(xh.xdac.xarray.s15)
+ v(xh.xdac.xarray.s16) v(xh.xdac.xarray.s17) v(xh.xdac.xarray.s18) v(xh.xdac.xarray.s19)
+ v(xh.xdac.xarray.s20) v(xh.xdac.xarray.s21) v(xh.xdac.xarray.s22) v(xh.xdac.xarray.s23)
+ v(xh.xdac.xarray.s24) v(xh.xdac.xarray.s25) v(xh.xdac.xarray.s26) v(xh.xdac.xarray.s27)
+ v(xh.xdac.xarray.s28) v(xh.xdac.xarray.s29) v(xh.xdac.xarray.s30) v(xh.xdac.xarray.s31)
+ v(xh.xdac.xarray.sb0) v(xh.xdac.xarray.sb1) v(xh.xdac.xarray.sb2) v(xh.xdac.xarray.sb3)
+ v(xh.xdac.xarray.sb4) v(xh.xdac.gp0) v(xh.xdac.gn0) v(xh.xdac.gp1) v(xh.xdac.gn1) v(xh.xdac.gp2)
+ v(xh.xdac.gn2) v(xh.xdac.gp3) v(xh.xdac.gn3) v(xh.xdac.gp4) v(xh.xdac.gn4) v(xh.xdac.gp5)
+ v(xh.xdac.gn5) v(xh.xdac.gp6) v(xh.xdac.gn6) v(xh.xdac.gp7) v(xh.xdac.gn7) v(xh.xdac.gp8)
+ v(xh.xdac.gn8) v(xh.xdac.gp9) v(xh.xdac.gn9) v(xh.xdac.gp10) v(xh.xdac.gn10) v(xh.xdac.gp11)
+ v(xh.xdac.gn11) v(xh.xdac.gp12) v(xh.xdac.gn12) v(xh.xdac.gp13) v(xh.xdac.gn13) v(xh.xdac.gp14)
+ v(xh.xdac.gn14) v(xh.xdac.gp15) v(xh.xdac.gn15) v(xh.xdac.gp16) v(xh.xdac.gn16) v(xh.xdac.gp17)
+ v(xh.xdac.gn17) v(xh.xdac.gp18) v(xh.xdac.gn18) v(xh.xdac.gp19) v(xh.xdac.gn19) v(xh.xdac.gp20)
+ v(xh.xdac.gn20) v(xh.xdac.gp21) v(xh.xdac.gn21) v(xh.xdac.gp22) v(xh.xdac.gn22) v(xh.xdac.gp23)
+ v(xh.xdac.gn23) v(xh.xdac.gp24) v(xh.xdac.gn24) v(xh.xdac.gp25) v(xh.xdac.gn25) v(xh.xdac.gp26)
+ v(xh.xdac.gn26) v(xh.xdac.gp27) v(xh.xdac.gn27) v(xh.xdac.gp28) v(xh.xdac.gn28) v(xh.xdac.gp29)
+ v(xh.xdac.gn29) v(xh.xdac.gp30) v(xh.xdac.gn30) v(xh.xdac.gp31) v(xh.xdac.gn31) v(xh.xdac.gpb0)
+ v(xh.xdac.gnb0) v(xh.xdac.gpb1) v(xh.xdac.gnb1) v(xh.xdac.gpb2) v(xh.xdac.gnb2) v(xh.xdac.gpb3)
+ v(xh.xdac.gnb3) v(xh.xdac.gpb4) v(xh.xdac.gnb4)
* Restore trtol, which ngspice cuts to 1 whenever XSPICE devices are present, and
* loosen reltol. KLU with a pivot threshold of 0.1 factors in a third of SPARSE's time
* (the function deck at tt: 674 s in all against 780 s, the same record); at KLU's
* default threshold of 0.001 it took tiny pivots and ran slower than SPARSE. 1 Tohm from
* every node to ground (3 pA at most) keeps the diagonal usable at the slow corner
* (bench notes, run-time settings).
set xtrtol=7
option klu pivrel=0.1 method=trap reltol=1e-3 rshunt=1e12
* Keep the 0.1 ns step limit over the whole record. The settling time is read from the last
* saved point outside the band, and a looser limit let the steps grow to 0.5 ns in the tail.
tran 0.1n 320n
set wr_singlescale
set wr_vecnames
wrdata step.txt i(vsensep) i(vsensen) v(clk) v(avdd) v(outp) v(outn) v(xh.xdac.iso) v(xh.xdac.rz)
+ v(xh.xdac.xarray.s0) v(xh.xdac.xarray.s1) v(xh.xdac.xarray.s2) v(xh.xdac.xarray.s3)
+ v(xh.xdac.xarray.s4) v(xh.xdac.xarray.s5) v(xh.xdac.xarray.s6) v(xh.xdac.xarray.s7)
+ v(xh.xdac.xarray.s8) v(xh.xdac.xarray.s9) v(xh.xdac.xarray.s10) v(xh.xdac.xarray.s11)
+ v(xh.xdac.xarray.s12) v(xh.xdac.xarray.s13) v(xh.xdac.xarray.s14) v(xh.xdac.xarray.s15)
+ v(xh.xdac.xarray.s16) v(xh.xdac.xarray.s17) v(xh.xdac.xarray.s18) v(xh.xdac.xarray.s19)
+ v(xh.xdac.xarray.s20) v(xh.xdac.xarray.s21) v(xh.xdac.xarray.s22) v(xh.xdac.xarray.s23)
+ v(xh.xdac.xarray.s24) v(xh.xdac.xarray.s25) v(xh.xdac.xarray.s26) v(xh.xdac.xarray.s27)
+ v(xh.xdac.xarray.s28) v(xh.xdac.xarray.s29) v(xh.xdac.xarray.s30) v(xh.xdac.xarray.s31)
+ v(xh.xdac.xarray.sb0) v(xh.xdac.xarray.sb1) v(xh.xdac.xarray.sb2) v(xh.xdac.xarray.sb3)
+ v(xh.xdac.xarray.sb4) v(xh.xdac.gp0) v(xh.xdac.gn0) v(xh.xdac.gp1) v(xh.xdac.gn1) v(xh.xdac.gp2)
+ v(xh.xdac.gn2) v(xh.xdac.gp3) v(xh.xdac.gn3) v(xh.xdac.gp4) v(xh.xdac.gn4) v(xh.xdac.gp5)
+ v(xh.xdac.gn5) v(xh.xdac.gp6) v(xh.xdac.gn6) v(xh.xdac.gp7) v(xh.xdac.gn7) v(xh.xdac.gp8)
+ v(xh.xdac.gn8) v(xh.xdac.gp9) v(xh.xdac.gn9) v(xh.xdac.gp10) v(xh.xdac.gn10) v(xh.xdac.gp11)
+ v(xh.xdac.gn11) v(xh.xdac.gp12) v(xh.xdac.gn12) v(xh.xdac.gp13) v(xh.xdac.gn13) v(xh.xdac.gp14)
+ v(xh.xdac.gn14) v(xh.xdac.gp15) v(xh.xdac.gn15) v(xh.xdac.gp16) v(xh.xdac.gn16) v(xh.xdac.gp17)
+ v(xh.xdac.gn17) v(xh.xdac.gp18) v(xh.xdac.gn18) v(xh.xdac.gp19) v(xh.xdac.gn19) v(xh.xdac.gp20)
+ v(xh.xdac.gn20) v(xh.xdac.gp21) v(xh.xdac.gn21) v(xh.xdac.gp22) v(xh.xdac.gn22) v(xh.xdac.gp23)
+ v(xh.xdac.gn23) v(xh.xdac.gp24) v(xh.xdac.gn24) v(xh.xdac.gp25) v(xh.xdac.gn25) v(xh.xdac.gp26)
+ v(xh.xdac.gn26) v(xh.xdac.gp27) v(xh.xdac.gn27) v(xh.xdac.gp28) v(xh.xdac.gn28) v(xh.xdac.gp29)
+ v(xh.xdac.gn29) v(xh.xdac.gp30) v(xh.xdac.gn30) v(xh.xdac.gp31) v(xh.xdac.gn31) v(xh.xdac.gpb0)
+ v(xh.xdac.gnb0) v(xh.xdac.gpb1) v(xh.xdac.gnb1) v(xh.xdac.gpb2) v(xh.xdac.gnb2) v(xh.xdac.gpb3)
+ v(xh.xdac.gnb3) v(xh.xdac.gpb4) v(xh.xdac.gnb4)
.endc
.end
