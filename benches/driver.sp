Latch driver and switch pair testbench

* Supplies, split so that the driver draws from its own sources
VAVDD avdd 0 {vdd}
VDRVA avdd_drv 0 {vdd}
VDRVD dvdd_drv 0 {dvdd}
VLOGIC dvdd_buf 0 {dvdd}

* Clock, data and reset through kit buffers
* D moves at CLK rising like the encoder register, and toggles every cycle from 30 ns.
VCLK clk_src 0 pulse(0 {dvdd} 10n 100p 100p 9.9n 20n)
VD d_src 0 pulse(0 {dvdd} 30n 100p 100p 19.9n 40n)
VRST rst_src 0 pwl(0 0 4n 0 4.1n {dvdd})
XBCLK clk clk_src dvdd_buf 0 sg13g2_buf_2
XBD d d_src dvdd_buf 0 sg13g2_buf_2
XBRST rst_n rst_src dvdd_buf 0 sg13g2_buf_2

* Device under test
XDRV dvdd_drv 0 avdd_drv 0 clk rst_n d gp gn latch_driver
XSW s gp gn avdd 0 outp outn avdd 0 switch_pair

* Estimated wire load of each gate net
CGP gp 0 10f
CGN gn 0 10f

* Cascoded 32 uA source and its bench bias
* The cascode gate comes from a second diode stacked on the source diode.
IREF avdd vcas 32u
RREF avdd vcas 1G
CREF avdd vcas 1p
XBC vcas vcas vbn 0 sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XBS vbn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUC s vcas x 0 sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUS x vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Loads, read through sense sources
VSENSEP avdd rtopp 0
VSENSEN avdd rtopn 0
XLOAD rtopp rtopn outp outn 0 load_resistors
COUTP outp 0 1p
COUTN outn 0 1p

.tran 5p 170n
.save v(avdd_drv) v(dvdd_drv) v(clk) v(gp) v(gn) v(s) i(VSENSEP) i(VSENSEN) i(VDRVA) i(VDRVD)

.control
run

* Reset state, taken while RST_N is low
meas tran outp_reset avg i(VSENSEP) from=2n to=3n
let reset_outp_ua = outp_reset * 1e6

* Read the supplies back, since parameters do not reach this block
meas tran avdd_level find v(avdd_drv) at=1n
meas tran dvdd_level find v(dvdd_drv) at=1n
let vhalf = dvdd_level / 2

* Delay and crossing, rising D at 80 ns and falling D at 100 ns
let gate_diff = v(gp) - v(gn)
meas tran clk_rise_edge when v(clk)=$&vhalf fall=4
meas tran clk_fall_edge when v(clk)=$&vhalf fall=5
meas tran cross_rise when gate_diff=0 rise=2
meas tran cross_fall when gate_diff=0 fall=2
meas tran gate_rise find v(gp) when gate_diff=0 rise=2
meas tran gate_fall find v(gp) when gate_diff=0 fall=2
let delay_ns = 1e9 * max(cross_rise - clk_rise_edge, cross_fall - clk_fall_edge)
let crossing_pct = 100 * min(gate_rise, gate_fall) / avdd_level
let edge_skew_ps = 1e12 * abs((cross_rise - clk_rise_edge) - (cross_fall - clk_fall_edge))

* Cascode drain minimum over the toggling cycles
meas tran s_min min v(s) from=30n to=170n
let s_min_v = s_min

* Settling of the OUTP current, last point outside 1.023 uA of its final value
meas tran final_rise find i(VSENSEP) at=99.5n
meas tran final_fall find i(VSENSEP) at=119.5n
let t = time
let band = 1.023e-6
let out_rise = (abs(i(VSENSEP) - final_rise) gt band) * (t gt clk_rise_edge) * (t lt 99.5n)
let out_fall = (abs(i(VSENSEP) - final_fall) gt band) * (t gt clk_fall_edge) * (t lt 119.5n)
let settle_rise = max(vecmax(t * out_rise) - clk_rise_edge, 0)
let settle_fall = max(vecmax(t * out_fall) - clk_fall_edge, 0)
let settle_ns = 1e9 * max(settle_rise, settle_fall)

* Driver supply currents over two full data periods
meas tran avdd_avg avg i(VDRVA) from=40n to=120n
meas tran dvdd_avg avg i(VDRVD) from=40n to=120n
let avdd_ua = -1e6 * avdd_avg
let dvdd_ua = -1e6 * dvdd_avg

print delay_ns edge_skew_ps crossing_pct s_min_v reset_outp_ua settle_ns avdd_ua dvdd_ua
.endc
.end
