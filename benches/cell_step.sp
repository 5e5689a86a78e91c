* Maitrim cell step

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

* Clock, data and reset through kit buffers
* RST_N is low through the operating point and rises before the first CLK rising edge.
* D moves at CLK rising like the encoder register, so unit 0 turns on at the CLK
* falling edge of 20 ns and off at the one of 60 ns.
VCLK clksrc 0 pulse(0 {dvdd} 10n 100p 100p 9.9n 20n)
VD dsrc 0 pwl(0 0 10n 0 10.1n {dvdd} 50n {dvdd} 50.1n 0)
VRST rstsrc 0 pwl(0 0 4n 0 4.1n {dvdd})
XBCLK clk clksrc bdvdd 0 sg13g2_buf_2
XBD d dsrc bdvdd 0 sg13g2_buf_2
XBRST rst_n rstsrc bdvdd 0 sg13g2_buf_2

* Latch driver of unit 0
XDRV dvdd 0 avdd 0 clk rst_n d gp0 gn0 latch_driver

* Gate wires, about 50 um from the driver to its switch pair, as in the DAC top
CWGP0 gp0 0 10f
CWGN0 gn0 0 10f

* Bias mirror, cell array and loads with 1 pF on each output
XBIAS avdd 0 dvdd 0 iref trim4 trim3 trim2 trim1 trim0 vbn vcasn bias_mirror
XARRAY vbn vcasn 0
+ gp31 gp30 gp29 gp28 gp27 gp26 gp25 gp24 gp23 gp22 gp21 gp20 gp19 gp18 gp17 gp16 gp15 gp14 gp13 gp12 gp11 gp10 gp9 gp8 gp7 gp6 gp5 gp4 gp3 gp2 gp1 gp0
+ gn31 gn30 gn29 gn28 gn27 gn26 gn25 gn24 gn23 gn22 gn21 gn20 gn19 gn18 gn17 gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1 gn0
+ gpb4 gpb3 gpb2 gpb1 gpb0 gnb4 gnb3 gnb2 gnb1 gnb0 outp outn cell_array
XLOAD rtopp rtopn outp outn 0 load_resistors
XCP outp 0 cap_cmim w=25.8u l=25.8u
XCN outn 0 cap_cmim w=25.8u l=25.8u

* Other switch gates at AVDD or AVSS, as the latch drivers hold them
* Units 1 to 15 sit on OUTP and the rest on OUTN, so unit 0 steps OUTP from 480 to
* 512 uA. Both outputs then sit at mid-scale, where the major carry toggles, and
* the switch drains see their mid-scale voltage.
VGP31 gp31 0 0
VGN31 gn31 0 {vdd}
VGP30 gp30 0 0
VGN30 gn30 0 {vdd}
VGP29 gp29 0 0
VGN29 gn29 0 {vdd}
VGP28 gp28 0 0
VGN28 gn28 0 {vdd}
VGP27 gp27 0 0
VGN27 gn27 0 {vdd}
VGP26 gp26 0 0
VGN26 gn26 0 {vdd}
VGP25 gp25 0 0
VGN25 gn25 0 {vdd}
VGP24 gp24 0 0
VGN24 gn24 0 {vdd}
VGP23 gp23 0 0
VGN23 gn23 0 {vdd}
VGP22 gp22 0 0
VGN22 gn22 0 {vdd}
VGP21 gp21 0 0
VGN21 gn21 0 {vdd}
VGP20 gp20 0 0
VGN20 gn20 0 {vdd}
VGP19 gp19 0 0
VGN19 gn19 0 {vdd}
VGP18 gp18 0 0
VGN18 gn18 0 {vdd}
VGP17 gp17 0 0
VGN17 gn17 0 {vdd}
VGP16 gp16 0 0
VGN16 gn16 0 {vdd}
VGP15 gp15 0 {vdd}
VGN15 gn15 0 0
VGP14 gp14 0 {vdd}
VGN14 gn14 0 0
VGP13 gp13 0 {vdd}
VGN13 gn13 0 0
VGP12 gp12 0 {vdd}
VGN12 gn12 0 0
VGP11 gp11 0 {vdd}
VGN11 gn11 0 0
VGP10 gp10 0 {vdd}
VGN10 gn10 0 0
VGP9 gp9 0 {vdd}
VGN9 gn9 0 0
VGP8 gp8 0 {vdd}
VGN8 gn8 0 0
VGP7 gp7 0 {vdd}
VGN7 gn7 0 0
VGP6 gp6 0 {vdd}
VGN6 gn6 0 0
VGP5 gp5 0 {vdd}
VGN5 gn5 0 0
VGP4 gp4 0 {vdd}
VGN4 gn4 0 0
VGP3 gp3 0 {vdd}
VGN3 gn3 0 0
VGP2 gp2 0 {vdd}
VGN2 gn2 0 0
VGP1 gp1 0 {vdd}
VGN1 gn1 0 0

* Binary switch gates, every cell on OUTN
VGPB4 gpb4 0 0
VGNB4 gnb4 0 {vdd}
VGPB3 gpb3 0 0
VGNB3 gnb3 0 {vdd}
VGPB2 gpb2 0 0
VGNB2 gnb2 0 {vdd}
VGPB1 gpb1 0 0
VGNB1 gnb1 0 {vdd}
VGPB0 gpb0 0 0
VGNB0 gnb0 0 {vdd}

* Start Newton near the answer
.nodeset v(iref)=1.0 v(vbn)=1.0 v(vcasn)=1.45 v(outp)={vdd-0.12} v(outn)={vdd-0.14}

.control
save i(vsensep) i(vsensen) v(clk)

* Integrate with trapezoids at reltol=1e-4 and steps of at most 50 ps, a fifth of the
* output time constant, so that the tail fit gets its points. Against reltol=1e-5 and
* 10 ps these move the glitch charges by at most 0.14 fC. Gear moved them by 0.3 fC,
* reltol=1e-3 left OUTP 1.8 uA off its settled level, and 0.2 ns steps left too few
* points on the overshoot tail.
option klu method=trap reltol=1e-4
tran 10p 100n 0 50p
set wr_singlescale
set wr_vecnames
wrdata cell_step.txt i(vsensep) i(vsensen) v(clk)
.endc
.end
