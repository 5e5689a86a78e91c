* Maitrim trim bench

* Every cell on OUTN for the load measurement, then code 1023 at each trim code
.param trimcode=16 fullscale=0 itest=0
.func bit(code, j) {floor(code/pow(2, j)) - 2*floor(code/pow(2, j+1))}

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

* Trim code through the logic's buffers
VT4 trimsrc4 0 {dvdd*bit(trimcode, 4)}
VT3 trimsrc3 0 {dvdd*bit(trimcode, 3)}
VT2 trimsrc2 0 {dvdd*bit(trimcode, 2)}
VT1 trimsrc1 0 {dvdd*bit(trimcode, 1)}
VT0 trimsrc0 0 {dvdd*bit(trimcode, 0)}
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
XARRAY vbn vcasn 0 glow gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon 
+ ghigh goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff 
+ gon gon gon gon gon goff goff goff goff goff outp outn cell_array
XLOAD rtopp rtopn outp outn 0 load_resistors
XCP outp 0 cap_cmim w=25.8u l=25.8u
XCN outn 0 cap_cmim w=25.8u l=25.8u

* Tester's load measurement: 1 mA drawn from OUTP while every cell is on OUTN
ITEST outp 0 {itest}

.control
* hold the results in the constant plot
let current = vector(32)
let voltage = vector(32)
let load = vector(2)
let code = 0
option klu

* measure the load with every cell on OUTN
alterparam fullscale = 0
alterparam itest = 0
reset
op
let const.load[0] = v(outp)
alterparam itest = 1m
reset
op
let const.load[1] = v(outp)
destroy

* read full scale at each trim code
alterparam itest = 0
alterparam fullscale = 1
while const.code < 32
  alterparam trimcode = $&const.code
  reset
  op
  let const.current[const.code] = i(vsensep)
  let const.voltage[const.code] = v(outp)
  let const.code = const.code + 1
  destroy
end

setplot const
print current voltage > trim.txt
print load > load.txt
.endc
.end
