* Maitrim output curve deck

* Cells on OUTP: 0 for the 32 units, 1 for the 5 binary cells
.param group=0

* Supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* OUTP load top at AVDD plus a swept offset, so that OUTP crosses the output range through its own load
VTOPP rtopp shifted {vdd}
VSHIFT shifted 0 0
VSENSEN avdd rtopn 0

* Reference current, like a cascoded PMOS mirror
IREF avdd iref 32u
RREF avdd iref 1g
CREF avdd iref 1p

* Trim code 16 through kit buffers
VTRIMHIGH trimhigh 0 {dvdd}
XBT4 trim4 trimhigh dvdd 0 sg13g2_buf_2
XBT3 trim3 0 dvdd 0 sg13g2_buf_2
XBT2 trim2 0 dvdd 0 sg13g2_buf_2
XBT1 trim1 0 dvdd 0 sg13g2_buf_2
XBT0 trim0 0 dvdd 0 sg13g2_buf_2

* Bias mirror, cell array and loads
* Every unit shares one pair of gate nets, and every binary cell another.
XBIAS avdd 0 dvdd 0 iref trim4 trim3 trim2 trim1 trim0 vbn vcasn bias_mirror
XARRAY avdd vbn vcasn 0
+ gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu gpu
+ gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu gnu
+ gpb gpb gpb gpb gpb gnb gnb gnb gnb gnb avdd 0 outp outn cell_array
XLOAD rtopp rtopn outp outn 0 load_resistors

* Switch gates at AVDD or AVSS, as the latch drivers hold them
VGPU gpu 0 {group == 0 ? vdd : 0}
VGNU gnu 0 {group == 0 ? 0 : vdd}
VGPB gpb 0 {group == 1 ? vdd : 0}
VGNB gnb 0 {group == 1 ? 0 : vdd}

* Start Newton near the answer, as in the mismatch deck
.nodeset v(iref)=1.0 v(vbn)=1.0 v(vcasn)=1.45 v(outp)={vdd} v(outn)={vdd}
* 1 Tohm from every node to ground gives the off isolation devices' drains, which leakage alone sets, a
* defined operating point. Without it the first operating point of mismatch samples 4 and 14 failed gmin and
* source stepping and ended in a transient operating point.
.option klu itl1=400 itl2=200 rshunt=1e12

.control
set nobreak
set width=400

* Units on OUTP from AVDD to 0.4 V below it
* The load top runs past AVDD, since the units drop about 0.26 V across the load.
alterparam group = 0
reset
dc vshift 0.35 -0.15 -5m
let voltage = v(outp)
let current = -i(vtopp)
let top = v(rtopp)
let supply = v(avdd)
let outn_voltage = v(outn)
let outn_current = i(vsensen)
print voltage current top supply outn_voltage outn_current > curve_units.txt
destroy all

* Binary cells on OUTP over the same range
alterparam group = 1
reset
dc vshift 0.05 -0.4 -5m
let voltage = v(outp)
let current = -i(vtopp)
let top = v(rtopp)
let supply = v(avdd)
let outn_voltage = v(outn)
let outn_current = i(vsensen)
print voltage current top supply outn_voltage outn_current > curve_binary.txt
.endc
.end
