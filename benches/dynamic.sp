* Maitrim dynamic bench

.include spice/maitrim_dac.sp
.include benches/dac_harness.sp

* Coherent full-scale sine after a lead-in of its last samples, RTC on, NRZ
* The command bench swaps in the file of each other coding and mode; the RTZ files set
* rtz_en in every word.
* The stimulus file goes as +stimulus:FILE, since numparam would evaluate a path after an equals sign.
.model player d_cosim(simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/encoder_player.vvp" "+stimulus:$ROOT/tests/cases/dynamic_rtc.hex"])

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
save i(vsensep) i(vsensen) v(clk)
* Restore trtol, which ngspice cuts to 1 whenever XSPICE devices are present, and
* integrate at the cell step deck's reltol=1e-4 and chgtol=1e-13, with steps of 2 ns at
* most. At reltol=1e-3 the full-scale steps came out smeared over 1.5 ns, and the samples
* differed from a run at these settings by up to 0.78 LSB, in proportion to each period's
* step (tt, RTC on, NRZ, the first 26 samples). KLU with a pivot threshold of 0.1 factors
* in a third of SPARSE's time; at KLU's default threshold of 0.001 it took tiny pivots and
* ran slower than SPARSE. 1 Tohm from every node to ground (3 pA at most) keeps the
* diagonal usable at the slow corner (bench notes, run-time settings).
set xtrtol=7
option klu pivrel=0.1 method=trap reltol=1e-4 chgtol=1e-13 rshunt=1e12
tran 0.1n 2742n 0 2n
set wr_singlescale
set wr_vecnames
wrdata dynamic.txt i(vsensep) i(vsensen) v(clk)
.endc
.end
