* Maitrim power bench

.include spice/maitrim_dac.sp

* Synthesised encoder and the kit cells that it needs
* The bench writes encoder_cells.spice into the run folder with only the kit cells that signoff's
* netlist leaves out, so that no cell is defined twice.
.include build/synth/rtc_encoder.spice
.include encoder_cells.spice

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

* Sine codes and mode inputs from the upstream register
* The bench writes power_inputs.sp: one PWL source and one sg13g2_buf_2 on bdvdd for each of
* code9..code0, rtc_en (high), rtz_en (low, then high from the middle of the record), test_en
* and test_sel4..test_sel0 (low).
.include power_inputs.sp

* Encoder on the DAC's logic supply
XENC clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 rtc_en rtz_en test_en
+ test_sel4 test_sel3 test_sel2 test_sel1 test_sel0
+ u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16
+ u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b4 b3 b2 b1 b0 rtz
+ dvdd 0 rtc_encoder

* DAC with 1 pF on each output
XDAC avdd 0 dvdd 0 iref clk rst_n trim4 trim3 trim2 trim1 trim0
+ u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16
+ u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b4 b3 b2 b1 b0
+ rtz outp outn rtopp rtopn maitrim_dac
XCP outp 0 cap_cmim w=25.8u l=25.8u
XCN outn 0 cap_cmim w=25.8u l=25.8u

* Start Newton from the reset state
.include benches/dac_start.sp

* Use KLU with a pivot threshold of 0.1, which ran this deck at tt in 5.0 min against 9.6 min at
* KLU's default threshold, with total_mw 3.9758 against 3.9763
.option klu pivrel=0.1

.control
* Loosen reltol as in the other full-DAC decks, since at 1e-4 the encoder's transistors ran over
* the CPU budget. It moves DVDD power by 0.7 % (bench notes, run-time settings).
option reltol=1e-3

* Allow 1 ns steps between edges, since the 100 ps default would triple the run time.
save i(vavdd) i(vdvdd) v(clk) i(vsensep)
tran 50p 175n 0 1n
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vavdd) i(vdvdd) v(clk) i(vsensep)
.endc
.end
