* DAC bench harness

.subckt dac_harness AVDD DVDD BDVDD IREF CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN RTOPP RTOPN

* Encoder in Icarus, clocked by the DAC's own clock pin
* One threshold for both levels, since a pass through the unknown state would give
* Verilog two rising edges on every clock edge.
.model logic_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
ASAMPLE [CLK RST_N] [DCLK DRST_N] logic_in
APLAYER [DRST_N DCLK] [ DU31 DU30 DU29 DU28 DU27 DU26 DU25 DU24 DU23 DU22 DU21 DU20 DU19 DU18 DU17
+ DU16 DU15 DU14 DU13 DU12 DU11 DU10 DU9 DU8 DU7 DU6 DU5 DU4 DU3 DU2 DU1 DU0 DB4 DB3 DB2 DB1 DB0
+ DRTZ ] player

* Encoder outputs at 1.2 V with 100 ps edges
.model logic_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)
AOUT [ DU31 DU30 DU29 DU28 DU27 DU26 DU25 DU24 DU23 DU22 DU21 DU20 DU19 DU18 DU17 DU16 DU15 DU14
+ DU13 DU12 DU11 DU10 DU9 DU8 DU7 DU6 DU5 DU4 DU3 DU2 DU1 DU0 DB4 DB3 DB2 DB1 DB0 DRTZ ] [ EU31 EU30
+ EU29 EU28 EU27 EU26 EU25 EU24 EU23 EU22 EU21 EU20 EU19 EU18 EU17 EU16 EU15 EU14 EU13 EU12 EU11 EU10
+ EU9 EU8 EU7 EU6 EU5 EU4 EU3 EU2 EU1 EU0 EB4 EB3 EB2 EB1 EB0 ERTZ ] logic_out

* Output drivers of the logic
XBU31 U31 EU31 BDVDD 0 sg13g2_buf_2
XBU30 U30 EU30 BDVDD 0 sg13g2_buf_2
XBU29 U29 EU29 BDVDD 0 sg13g2_buf_2
XBU28 U28 EU28 BDVDD 0 sg13g2_buf_2
XBU27 U27 EU27 BDVDD 0 sg13g2_buf_2
XBU26 U26 EU26 BDVDD 0 sg13g2_buf_2
XBU25 U25 EU25 BDVDD 0 sg13g2_buf_2
XBU24 U24 EU24 BDVDD 0 sg13g2_buf_2
XBU23 U23 EU23 BDVDD 0 sg13g2_buf_2
XBU22 U22 EU22 BDVDD 0 sg13g2_buf_2
XBU21 U21 EU21 BDVDD 0 sg13g2_buf_2
XBU20 U20 EU20 BDVDD 0 sg13g2_buf_2
XBU19 U19 EU19 BDVDD 0 sg13g2_buf_2
XBU18 U18 EU18 BDVDD 0 sg13g2_buf_2
XBU17 U17 EU17 BDVDD 0 sg13g2_buf_2
XBU16 U16 EU16 BDVDD 0 sg13g2_buf_2
XBU15 U15 EU15 BDVDD 0 sg13g2_buf_2
XBU14 U14 EU14 BDVDD 0 sg13g2_buf_2
XBU13 U13 EU13 BDVDD 0 sg13g2_buf_2
XBU12 U12 EU12 BDVDD 0 sg13g2_buf_2
XBU11 U11 EU11 BDVDD 0 sg13g2_buf_2
XBU10 U10 EU10 BDVDD 0 sg13g2_buf_2
XBU9 U9 EU9 BDVDD 0 sg13g2_buf_2
XBU8 U8 EU8 BDVDD 0 sg13g2_buf_2
XBU7 U7 EU7 BDVDD 0 sg13g2_buf_2
XBU6 U6 EU6 BDVDD 0 sg13g2_buf_2
XBU5 U5 EU5 BDVDD 0 sg13g2_buf_2
XBU4 U4 EU4 BDVDD 0 sg13g2_buf_2
XBU3 U3 EU3 BDVDD 0 sg13g2_buf_2
XBU2 U2 EU2 BDVDD 0 sg13g2_buf_2
XBU1 U1 EU1 BDVDD 0 sg13g2_buf_2
XBU0 U0 EU0 BDVDD 0 sg13g2_buf_2
XBB4 B4 EB4 BDVDD 0 sg13g2_buf_2
XBB3 B3 EB3 BDVDD 0 sg13g2_buf_2
XBB2 B2 EB2 BDVDD 0 sg13g2_buf_2
XBB1 B1 EB1 BDVDD 0 sg13g2_buf_2
XBB0 B0 EB0 BDVDD 0 sg13g2_buf_2
XBRTZ RTZ ERTZ BDVDD 0 sg13g2_buf_2

* DAC
XDAC AVDD 0 DVDD 0 IREF CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 U31 U30 U29 U28 U27 U26 U25 U24 U23
+ U22 U21 U20 U19 U18 U17 U16 U15 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1 U0 B4 B3 B2 B1 B0
+ RTZ OUTP OUTN RTOPP RTOPN maitrim_dac

* Start Newton from the reset state
.include benches/dac_start.sp
.ends
