Bias mirror and source array testbench

.param trimcode=16 vdrain=1.7 stepping=0
.param first={stepping ? 0 : trimcode} second={stepping ? 31 : trimcode}
.func bit(code, j) {floor(code/pow(2, j)) - 2*floor(code/pow(2, j+1))}

* supplies, with sense sources for the bias current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsensebias avdd avddbias 0
vsenseref avdd avddref 0

* reference, like the output of a cascoded PMOS mirror
iref avddref iref 32u
rshunt avddref iref 1G
cshunt avddref iref 1p

* trim bits from 1.2 V logic, static unless stepping is set
vtrim4 trimsource4 0 pwl(0 {dvdd*bit(trimcode, 4)} 1.5u {dvdd*bit(trimcode, 4)} 1.5001u {dvdd*bit(first, 4)} 3u {dvdd*bit(first, 4)} 3.0001u {dvdd*bit(second, 4)}
+ 4.5u {dvdd*bit(second, 4)} 4.5001u {dvdd*bit(trimcode, 4)})
rtrim4 trimsource4 trim4 1k
vtrim3 trimsource3 0 pwl(0 {dvdd*bit(trimcode, 3)} 1.5u {dvdd*bit(trimcode, 3)} 1.5001u {dvdd*bit(first, 3)} 3u {dvdd*bit(first, 3)} 3.0001u {dvdd*bit(second, 3)}
+ 4.5u {dvdd*bit(second, 3)} 4.5001u {dvdd*bit(trimcode, 3)})
rtrim3 trimsource3 trim3 1k
vtrim2 trimsource2 0 pwl(0 {dvdd*bit(trimcode, 2)} 1.5u {dvdd*bit(trimcode, 2)} 1.5001u {dvdd*bit(first, 2)} 3u {dvdd*bit(first, 2)} 3.0001u {dvdd*bit(second, 2)}
+ 4.5u {dvdd*bit(second, 2)} 4.5001u {dvdd*bit(trimcode, 2)})
rtrim2 trimsource2 trim2 1k
vtrim1 trimsource1 0 pwl(0 {dvdd*bit(trimcode, 1)} 1.5u {dvdd*bit(trimcode, 1)} 1.5001u {dvdd*bit(first, 1)} 3u {dvdd*bit(first, 1)} 3.0001u {dvdd*bit(second, 1)}
+ 4.5u {dvdd*bit(second, 1)} 4.5001u {dvdd*bit(trimcode, 1)})
rtrim1 trimsource1 trim1 1k
vtrim0 trimsource0 0 pwl(0 {dvdd*bit(trimcode, 0)} 1.5u {dvdd*bit(trimcode, 0)} 1.5001u {dvdd*bit(first, 0)} 3u {dvdd*bit(first, 0)} 3.0001u {dvdd*bit(second, 0)}
+ 4.5u {dvdd*bit(second, 0)} 4.5001u {dvdd*bit(trimcode, 0)})
rtrim0 trimsource0 trim0 1k

xbias avddbias 0 dvdd 0 iref trim4 trim3 trim2 trim1 trim0 vbn vcasn bias_mirror
.include spice/source_array.sp
xarray vbn vcasn 0 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ db4 db3 db2 db1 db0 source_array

* drains held at vdrain, each through its own sense source
vdrain hold 0 {vdrain}
vsense31 hold d31 0
vsense30 hold d30 0
vsense29 hold d29 0
vsense28 hold d28 0
vsense27 hold d27 0
vsense26 hold d26 0
vsense25 hold d25 0
vsense24 hold d24 0
vsense23 hold d23 0
vsense22 hold d22 0
vsense21 hold d21 0
vsense20 hold d20 0
vsense19 hold d19 0
vsense18 hold d18 0
vsense17 hold d17 0
vsense16 hold d16 0
vsense15 hold d15 0
vsense14 hold d14 0
vsense13 hold d13 0
vsense12 hold d12 0
vsense11 hold d11 0
vsense10 hold d10 0
vsense9 hold d9 0
vsense8 hold d8 0
vsense7 hold d7 0
vsense6 hold d6 0
vsense5 hold d5 0
vsense4 hold d4 0
vsense3 hold d3 0
vsense2 hold d2 0
vsense1 hold d1 0
vsense0 hold d0 0
vsenseb4 hold db4 0
vsenseb3 hold db3 0
vsenseb2 hold db2 0
vsenseb1 hold db1 0
vsenseb0 hold db0 0

.control
* hold the results in the constant plot
let fs = vector(32)
let unit = vector(32)
let vbn_v = 0
let vcasn_v = 0
let vmid_v = 0
let ibias_ua = 0
let unit_low = 0
let unit_high = 0
let unit_floor = 0
let trim_settle_pct = 0

* step the trim code
let code = 0
while code < 32
  alterparam trimcode = $&code
  reset
  op
  let const.fs[const.code] = -i(vdrain) - i(vsense31)
  let const.code = const.code + 1
  destroy
end

* read the units at code 16
alterparam trimcode = 16
reset
op
let const.unit[0] = i(vsense0)
let const.unit[1] = i(vsense1)
let const.unit[2] = i(vsense2)
let const.unit[3] = i(vsense3)
let const.unit[4] = i(vsense4)
let const.unit[5] = i(vsense5)
let const.unit[6] = i(vsense6)
let const.unit[7] = i(vsense7)
let const.unit[8] = i(vsense8)
let const.unit[9] = i(vsense9)
let const.unit[10] = i(vsense10)
let const.unit[11] = i(vsense11)
let const.unit[12] = i(vsense12)
let const.unit[13] = i(vsense13)
let const.unit[14] = i(vsense14)
let const.unit[15] = i(vsense15)
let const.unit[16] = i(vsense16)
let const.unit[17] = i(vsense17)
let const.unit[18] = i(vsense18)
let const.unit[19] = i(vsense19)
let const.unit[20] = i(vsense20)
let const.unit[21] = i(vsense21)
let const.unit[22] = i(vsense22)
let const.unit[23] = i(vsense23)
let const.unit[24] = i(vsense24)
let const.unit[25] = i(vsense25)
let const.unit[26] = i(vsense26)
let const.unit[27] = i(vsense27)
let const.unit[28] = i(vsense28)
let const.unit[29] = i(vsense29)
let const.unit[30] = i(vsense30)
let const.unit[31] = i(vsense31)
let const.vbn_v = v(vbn)
let const.vcasn_v = v(vcasn)
let const.vmid_v = v(xarray.mid0a)
let const.ibias_ua = (i(vsensebias) + i(vsenseref)) * 1e6
destroy

* move the drain of one unit
alterparam vdrain = 1.0
reset
op
let const.unit_low = i(vsense0)
destroy
alterparam vdrain = 1.9
reset
op
let const.unit_high = i(vsense0)
destroy

* measure headroom at the lowest drain voltage a switch crossing leaves
alterparam vdrain = 0.9
reset
op
let const.unit_floor = i(vsense0)
destroy

* step the code 16, 0, 31, 16 every 1.5 us and compare with the operating points
alterparam trimcode = 16
alterparam vdrain = 1.7
alterparam stepping = 1
reset
save i(vdrain) i(vsense31)
tran 10n 6u
let array = -i(vdrain) - i(vsense31)
meas tran settled0 find array at=2.99u
meas tran settled31 find array at=4.49u
meas tran settled16 find array at=5.99u
let worst = abs(settled0 / const.fs[0] - 1)
let error = abs(settled31 / const.fs[31] - 1)
if error > worst
  let worst = error
end
let error = abs(settled16 / const.fs[16] - 1)
if error > worst
  let worst = error
end
let const.trim_settle_pct = 100 * worst

* compute the figures
setplot const
let gain = fs / fs[16]
let ratio = fs[1,31] / fs[0,30]
let gain_low = gain[0]
let gain_high = gain[31]
let step_max_pct = (vecmax(ratio) - 1) * 100
let step_min_pct = (vecmin(ratio) - 1) * 100
let fs_ua = fs[16] * 1e6
let unit_ua = mean(unit) * 1e6
let unit_spread_pct = (vecmax(unit) - vecmin(unit)) / mean(unit) * 100
let unit_rout_pct = (unit_high - unit_low) / unit[0] * 100
let unit_headroom_pct = (unit[0] - unit_floor) / unit[0] * 100

* count the array's gate area without the layout's dummy ring
* Keep these widths in step with the source array: 130 parts and the 4, 2 and 1 uA sources.
let gate_area_um2 = (130 * 7.92 + 4.07 + 2.11 + 1.11) * (9 + 1)

print gain_low gain_high step_max_pct step_min_pct fs_ua unit_ua unit_spread_pct
print unit_rout_pct unit_headroom_pct vbn_v vcasn_v vmid_v ibias_ua trim_settle_pct gate_area_um2
.endc

.end
