* Maitrim trim bench

.include spice/cell_array.sp
.include spice/maitrim_dac.sp
.include benches/dac_harness.sp

* Code 1023 once reset is released
* The stimulus file goes as +stimulus:FILE, since numparam would evaluate a path after an equals sign.
.model player d_cosim(simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/encoder_player.vvp" "+stimulus:$ROOT/tests/cases/trim.hex"])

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

* Reset through the load measurement, then five clocks, then CLK parked low
VCLK clksrc 0 pulse(0 {dvdd} 549.95n 100p 100p 9.9n 20n 5)
XBCLK clk clksrc bdvdd 0 sg13g2_buf_2
VRST rstsrc 0 pwl(0 0 500n 0 500.1n {dvdd})
XBRST rst_n rstsrc bdvdd 0 sg13g2_buf_2

* Trim code counts 0 to 31 from 1.5 us, 1.5 us a code, so VBN settles at each
VT4 trimsrc4 0 pulse(0 {dvdd} 25.5u 100p 100p 24u 48u 1)
VT3 trimsrc3 0 pulse(0 {dvdd} 13.5u 100p 100p 12u 24u)
VT2 trimsrc2 0 pulse(0 {dvdd} 7.5u 100p 100p 6u 12u)
VT1 trimsrc1 0 pulse(0 {dvdd} 4.5u 100p 100p 3u 6u)
VT0 trimsrc0 0 pulse(0 {dvdd} 3u 100p 100p 1.5u 3u)
XBT4 trim4 trimsrc4 bdvdd 0 sg13g2_buf_2
XBT3 trim3 trimsrc3 bdvdd 0 sg13g2_buf_2
XBT2 trim2 trimsrc2 bdvdd 0 sg13g2_buf_2
XBT1 trim1 trimsrc1 bdvdd 0 sg13g2_buf_2
XBT0 trim0 trimsrc0 bdvdd 0 sg13g2_buf_2

* Tester's load measurement: 1 mA drawn from OUTP while reset holds every cell on OUTN
ITEST outp 0 pwl(0 0 100n 0 110n 1m 400n 1m 410n 0)

* DAC with 1 pF on each output
XH avdd dvdd bdvdd iref clk rst_n trim4 trim3 trim2 trim1 trim0 outp outn rtopp rtopn dac_harness
XCP outp 0 cap_cmim w=25.8u l=25.8u
XCN outn 0 cap_cmim w=25.8u l=25.8u

.control
save i(vsensep) i(vsensen) v(outp)
* Trapezoidal integration takes fewer steps at the clock edges than Gear, and got through
* the trim steps at tt where Gear stopped with a time step too small.
option method=trap
tran 20n 49.5u
set wr_singlescale
set wr_vecnames
wrdata trim.txt i(vsensep) i(vsensen) v(outp)
.endc
.end
