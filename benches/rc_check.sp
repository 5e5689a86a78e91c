* Maitrim AVSS return check

* Supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd iref 32u
rshunt avdd iref 1G
cshunt avdd iref 1p

* Bias mirror at trim code 16, its AVSS on the array's return tap
* The line from the tap to the bias mirror is a wire of the DAC, so the
* check gives it the resistance that the routing budget allows.
.param rsense=0
rsense avss_tap avss_bias {max(rsense, 1m)}
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xbias avdd avss_bias dvdd 0 iref trim4 trim3 trim2 trim1 trim0 vbn vcasn bias_mirror

* Loads, tops at vdd through sense sources
vsensep avdd rtopp 0
vsensen avdd rtopn 0
xload rtopp rtopn outp outn 0 load_resistors

* Code 1023 with the pointer at 0, so units 0 to 30 and every binary cell are on OUTP
von gon 0 {vdd}
voff goff 0 0

* Cell array with its return tap as one more terminal
xarray avdd vbn vcasn 0 goff gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon
+ gon gon gon gon gon gon gon gon gon gon gon gon gon goff goff goff goff goff goff goff goff goff
+ goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff
+ goff goff goff gon gon gon gon gon goff goff goff goff goff avdd 0 outp outn avss_tap cell_array_kelvin

* Shunt every node with 1 Tohm, without which KLU finds the RC matrix singular at fast
.option klu rshunt=1e12

.control
op
let outp_ua = i(vsensep) * 1e6
let tap_uv = v(avss_tap) * 1e6
let source_uv = v(xarray.source_mean) * 1e6
print outp_ua
print tap_uv
print source_uv
.endc

.end
