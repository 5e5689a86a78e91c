* Maitrim trim bench

* Every cell on OUTN for the load measurement, then code 1023 at each trim code
.param fullscale=0

* Supplies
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

* Trim code as one swept voltage, split into bits through the logic's buffers
VCODE code 0 16
BT4 trimsrc4 0 V={dvdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
BT3 trimsrc3 0 V={dvdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
BT2 trimsrc2 0 V={dvdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
BT1 trimsrc1 0 V={dvdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
BT0 trimsrc0 0 V={dvdd}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
XBT4 trim4 trimsrc4 bdvdd 0 sg13g2_buf_2
XBT3 trim3 trimsrc3 bdvdd 0 sg13g2_buf_2
XBT2 trim2 trimsrc2 bdvdd 0 sg13g2_buf_2
XBT1 trim1 trimsrc1 bdvdd 0 sg13g2_buf_2
XBT0 trim0 trimsrc0 bdvdd 0 sg13g2_buf_2

* Switch gates as the latch drivers hold them. At code 1023 with the pointer at 0,
* units 0 to 30 and every binary cell are on OUTP and unit 31 is on OUTN.
VON gon 0 {fullscale*vdd}
VOFF goff 0 {(1-fullscale)*vdd}
VLOW glow 0 0
VHIGH ghigh 0 {vdd}

* Bias mirror, cell array and loads
XBIAS avdd 0 dvdd 0 iref trim4 trim3 trim2 trim1 trim0 vbn vcasn bias_mirror
XARRAY avdd vbn vcasn 0 glow gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon 
+ ghigh goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff 
+ gon gon gon gon gon goff goff goff goff goff avdd 0 outp outn cell_array
XLOAD rtopp rtopn outp outn 0 load_resistors
XCP outp 0 cap_cmim w=25.8u l=25.8u
XCN outn 0 cap_cmim w=25.8u l=25.8u

* Tester's load measurement: 1 mA drawn from OUTP while every cell is on OUTN
ITEST outp 0 0

* 10 Tohm from every node to ground. Without it, SPARSE took pivots at the slow corner that
* made each operating point seven times slower. It takes about 0.5 ppm of full scale.
.option rshunt=1e13

.control
* measure the load with every cell on OUTN, idle and with 1 mA
dc itest 0 1m 1m
let load = v(outp)
print load > load.txt

* read full scale at each trim code, in one sweep, since a reset for each code parses the circuit again
alterparam fullscale = 1
reset
dc vcode 0 31 1
let current = i(vsensep)
let voltage = v(outp)
print current voltage > trim.txt
.endc
.end
