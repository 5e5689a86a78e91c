* DAC top starting point

* Newton starts from the reset state, which every deck holds through the operating point:
* CLK and RST_N low, each latch driver cleared, GP low, GN at AVDD and every cell on OUTN.
* The kit's models do no voltage limiting, and a cold start failed on some mismatch
* samples (Bench notes, operating point of the DAC top). Names are relative to the DAC
* top's parent, so the file is included beside XDAC.

* Reference, bias and link nodes
.nodeset v(iref)=1.02 v(xdac.vbn)=1.02 v(xdac.xbias.casbias)=1.46 v(xdac.vcasn)=1.46
.nodeset v(xdac.xbias.mirror)={vdd-1.18} v(xdac.xbias.replica)=0.57
.nodeset v(xdac.xbias.midfixa)=0.57 v(xdac.xbias.midfixb)=0.57 v(xdac.xbias.midfixc)=0.57

* Clock and reset low, with their buffers
.nodeset v(clk)=0 v(rst_n)=0 v(xdac.clkd)=0 v(xdac.rstd)=0 v(xdac.xclkbuf.net1)={dvdd} v(xdac.xrstbuf.net1)={dvdd}

* RTZ driver cleared: ISO at AVDD, RZ low
.nodeset v(xdac.clkr)=0 v(xdac.clkl)=0 v(xdac.xrtz.clkb)={dvdd} v(xdac.xrtz.m)=0 v(xdac.xrtz.mb)={dvdd}
+ v(xdac.xrtz.mf)=0 v(xdac.xrtz.r)=0 v(xdac.xrtz.rb)={dvdd} v(xdac.xrtz.rr)=0 v(xdac.xrtz.l1)={vdd}
+ v(xdac.xrtz.l2)=0 v(xdac.xrtz.g1)=0 v(xdac.xrtz.g2)={vdd} v(xdac.xrtz.g3)=0 v(xdac.xrtz.z1)=0
+ v(xdac.xrtz.z2)={vdd} v(xdac.xrtz.z3)=0 v(xdac.xrtz.z4)={vdd} v(xdac.xrtz.rzn)=0 v(xdac.isod)={vdd} v(xdac.iso)={vdd} v(xdac.rzd)=0 v(xdac.rz)=0

* Outputs with every cell on OUTN
.nodeset v(outp)={vdd} v(outn)={vdd-0.264}

* Latch drivers cleared, CLK low
.nodeset v(xdac.xdrv31.m)=0 v(xdac.xdrv31.mf)=0 v(xdac.xdrv31.q)=0 v(xdac.xdrv31.sc)=0 v(xdac.xdrv31.y)=0 v(xdac.xdrv31.l2)=0 v(xdac.xdrv31.clkb)={dvdd} v(xdac.xdrv31.mb)={dvdd} v(xdac.xdrv31.s)={dvdd} v(xdac.xdrv31.sf)={dvdd} v(xdac.xdrv31.x)={dvdd}
+ v(xdac.xdrv31.l1)={vdd} v(xdac.gp31)=0 v(xdac.gn31)={vdd}
.nodeset v(xdac.xdrv30.m)=0 v(xdac.xdrv30.mf)=0 v(xdac.xdrv30.q)=0 v(xdac.xdrv30.sc)=0 v(xdac.xdrv30.y)=0 v(xdac.xdrv30.l2)=0 v(xdac.xdrv30.clkb)={dvdd} v(xdac.xdrv30.mb)={dvdd} v(xdac.xdrv30.s)={dvdd} v(xdac.xdrv30.sf)={dvdd} v(xdac.xdrv30.x)={dvdd}
+ v(xdac.xdrv30.l1)={vdd} v(xdac.gp30)=0 v(xdac.gn30)={vdd}
.nodeset v(xdac.xdrv29.m)=0 v(xdac.xdrv29.mf)=0 v(xdac.xdrv29.q)=0 v(xdac.xdrv29.sc)=0 v(xdac.xdrv29.y)=0 v(xdac.xdrv29.l2)=0 v(xdac.xdrv29.clkb)={dvdd} v(xdac.xdrv29.mb)={dvdd} v(xdac.xdrv29.s)={dvdd} v(xdac.xdrv29.sf)={dvdd} v(xdac.xdrv29.x)={dvdd}
+ v(xdac.xdrv29.l1)={vdd} v(xdac.gp29)=0 v(xdac.gn29)={vdd}
.nodeset v(xdac.xdrv28.m)=0 v(xdac.xdrv28.mf)=0 v(xdac.xdrv28.q)=0 v(xdac.xdrv28.sc)=0 v(xdac.xdrv28.y)=0 v(xdac.xdrv28.l2)=0 v(xdac.xdrv28.clkb)={dvdd} v(xdac.xdrv28.mb)={dvdd} v(xdac.xdrv28.s)={dvdd} v(xdac.xdrv28.sf)={dvdd} v(xdac.xdrv28.x)={dvdd}
+ v(xdac.xdrv28.l1)={vdd} v(xdac.gp28)=0 v(xdac.gn28)={vdd}
.nodeset v(xdac.xdrv27.m)=0 v(xdac.xdrv27.mf)=0 v(xdac.xdrv27.q)=0 v(xdac.xdrv27.sc)=0 v(xdac.xdrv27.y)=0 v(xdac.xdrv27.l2)=0 v(xdac.xdrv27.clkb)={dvdd} v(xdac.xdrv27.mb)={dvdd} v(xdac.xdrv27.s)={dvdd} v(xdac.xdrv27.sf)={dvdd} v(xdac.xdrv27.x)={dvdd}
+ v(xdac.xdrv27.l1)={vdd} v(xdac.gp27)=0 v(xdac.gn27)={vdd}
.nodeset v(xdac.xdrv26.m)=0 v(xdac.xdrv26.mf)=0 v(xdac.xdrv26.q)=0 v(xdac.xdrv26.sc)=0 v(xdac.xdrv26.y)=0 v(xdac.xdrv26.l2)=0 v(xdac.xdrv26.clkb)={dvdd} v(xdac.xdrv26.mb)={dvdd} v(xdac.xdrv26.s)={dvdd} v(xdac.xdrv26.sf)={dvdd} v(xdac.xdrv26.x)={dvdd}
+ v(xdac.xdrv26.l1)={vdd} v(xdac.gp26)=0 v(xdac.gn26)={vdd}
.nodeset v(xdac.xdrv25.m)=0 v(xdac.xdrv25.mf)=0 v(xdac.xdrv25.q)=0 v(xdac.xdrv25.sc)=0 v(xdac.xdrv25.y)=0 v(xdac.xdrv25.l2)=0 v(xdac.xdrv25.clkb)={dvdd} v(xdac.xdrv25.mb)={dvdd} v(xdac.xdrv25.s)={dvdd} v(xdac.xdrv25.sf)={dvdd} v(xdac.xdrv25.x)={dvdd}
+ v(xdac.xdrv25.l1)={vdd} v(xdac.gp25)=0 v(xdac.gn25)={vdd}
.nodeset v(xdac.xdrv24.m)=0 v(xdac.xdrv24.mf)=0 v(xdac.xdrv24.q)=0 v(xdac.xdrv24.sc)=0 v(xdac.xdrv24.y)=0 v(xdac.xdrv24.l2)=0 v(xdac.xdrv24.clkb)={dvdd} v(xdac.xdrv24.mb)={dvdd} v(xdac.xdrv24.s)={dvdd} v(xdac.xdrv24.sf)={dvdd} v(xdac.xdrv24.x)={dvdd}
+ v(xdac.xdrv24.l1)={vdd} v(xdac.gp24)=0 v(xdac.gn24)={vdd}
.nodeset v(xdac.xdrv23.m)=0 v(xdac.xdrv23.mf)=0 v(xdac.xdrv23.q)=0 v(xdac.xdrv23.sc)=0 v(xdac.xdrv23.y)=0 v(xdac.xdrv23.l2)=0 v(xdac.xdrv23.clkb)={dvdd} v(xdac.xdrv23.mb)={dvdd} v(xdac.xdrv23.s)={dvdd} v(xdac.xdrv23.sf)={dvdd} v(xdac.xdrv23.x)={dvdd}
+ v(xdac.xdrv23.l1)={vdd} v(xdac.gp23)=0 v(xdac.gn23)={vdd}
.nodeset v(xdac.xdrv22.m)=0 v(xdac.xdrv22.mf)=0 v(xdac.xdrv22.q)=0 v(xdac.xdrv22.sc)=0 v(xdac.xdrv22.y)=0 v(xdac.xdrv22.l2)=0 v(xdac.xdrv22.clkb)={dvdd} v(xdac.xdrv22.mb)={dvdd} v(xdac.xdrv22.s)={dvdd} v(xdac.xdrv22.sf)={dvdd} v(xdac.xdrv22.x)={dvdd}
+ v(xdac.xdrv22.l1)={vdd} v(xdac.gp22)=0 v(xdac.gn22)={vdd}
.nodeset v(xdac.xdrv21.m)=0 v(xdac.xdrv21.mf)=0 v(xdac.xdrv21.q)=0 v(xdac.xdrv21.sc)=0 v(xdac.xdrv21.y)=0 v(xdac.xdrv21.l2)=0 v(xdac.xdrv21.clkb)={dvdd} v(xdac.xdrv21.mb)={dvdd} v(xdac.xdrv21.s)={dvdd} v(xdac.xdrv21.sf)={dvdd} v(xdac.xdrv21.x)={dvdd}
+ v(xdac.xdrv21.l1)={vdd} v(xdac.gp21)=0 v(xdac.gn21)={vdd}
.nodeset v(xdac.xdrv20.m)=0 v(xdac.xdrv20.mf)=0 v(xdac.xdrv20.q)=0 v(xdac.xdrv20.sc)=0 v(xdac.xdrv20.y)=0 v(xdac.xdrv20.l2)=0 v(xdac.xdrv20.clkb)={dvdd} v(xdac.xdrv20.mb)={dvdd} v(xdac.xdrv20.s)={dvdd} v(xdac.xdrv20.sf)={dvdd} v(xdac.xdrv20.x)={dvdd}
+ v(xdac.xdrv20.l1)={vdd} v(xdac.gp20)=0 v(xdac.gn20)={vdd}
.nodeset v(xdac.xdrv19.m)=0 v(xdac.xdrv19.mf)=0 v(xdac.xdrv19.q)=0 v(xdac.xdrv19.sc)=0 v(xdac.xdrv19.y)=0 v(xdac.xdrv19.l2)=0 v(xdac.xdrv19.clkb)={dvdd} v(xdac.xdrv19.mb)={dvdd} v(xdac.xdrv19.s)={dvdd} v(xdac.xdrv19.sf)={dvdd} v(xdac.xdrv19.x)={dvdd}
+ v(xdac.xdrv19.l1)={vdd} v(xdac.gp19)=0 v(xdac.gn19)={vdd}
.nodeset v(xdac.xdrv18.m)=0 v(xdac.xdrv18.mf)=0 v(xdac.xdrv18.q)=0 v(xdac.xdrv18.sc)=0 v(xdac.xdrv18.y)=0 v(xdac.xdrv18.l2)=0 v(xdac.xdrv18.clkb)={dvdd} v(xdac.xdrv18.mb)={dvdd} v(xdac.xdrv18.s)={dvdd} v(xdac.xdrv18.sf)={dvdd} v(xdac.xdrv18.x)={dvdd}
+ v(xdac.xdrv18.l1)={vdd} v(xdac.gp18)=0 v(xdac.gn18)={vdd}
.nodeset v(xdac.xdrv17.m)=0 v(xdac.xdrv17.mf)=0 v(xdac.xdrv17.q)=0 v(xdac.xdrv17.sc)=0 v(xdac.xdrv17.y)=0 v(xdac.xdrv17.l2)=0 v(xdac.xdrv17.clkb)={dvdd} v(xdac.xdrv17.mb)={dvdd} v(xdac.xdrv17.s)={dvdd} v(xdac.xdrv17.sf)={dvdd} v(xdac.xdrv17.x)={dvdd}
+ v(xdac.xdrv17.l1)={vdd} v(xdac.gp17)=0 v(xdac.gn17)={vdd}
.nodeset v(xdac.xdrv16.m)=0 v(xdac.xdrv16.mf)=0 v(xdac.xdrv16.q)=0 v(xdac.xdrv16.sc)=0 v(xdac.xdrv16.y)=0 v(xdac.xdrv16.l2)=0 v(xdac.xdrv16.clkb)={dvdd} v(xdac.xdrv16.mb)={dvdd} v(xdac.xdrv16.s)={dvdd} v(xdac.xdrv16.sf)={dvdd} v(xdac.xdrv16.x)={dvdd}
+ v(xdac.xdrv16.l1)={vdd} v(xdac.gp16)=0 v(xdac.gn16)={vdd}
.nodeset v(xdac.xdrv15.m)=0 v(xdac.xdrv15.mf)=0 v(xdac.xdrv15.q)=0 v(xdac.xdrv15.sc)=0 v(xdac.xdrv15.y)=0 v(xdac.xdrv15.l2)=0 v(xdac.xdrv15.clkb)={dvdd} v(xdac.xdrv15.mb)={dvdd} v(xdac.xdrv15.s)={dvdd} v(xdac.xdrv15.sf)={dvdd} v(xdac.xdrv15.x)={dvdd}
+ v(xdac.xdrv15.l1)={vdd} v(xdac.gp15)=0 v(xdac.gn15)={vdd}
.nodeset v(xdac.xdrv14.m)=0 v(xdac.xdrv14.mf)=0 v(xdac.xdrv14.q)=0 v(xdac.xdrv14.sc)=0 v(xdac.xdrv14.y)=0 v(xdac.xdrv14.l2)=0 v(xdac.xdrv14.clkb)={dvdd} v(xdac.xdrv14.mb)={dvdd} v(xdac.xdrv14.s)={dvdd} v(xdac.xdrv14.sf)={dvdd} v(xdac.xdrv14.x)={dvdd}
+ v(xdac.xdrv14.l1)={vdd} v(xdac.gp14)=0 v(xdac.gn14)={vdd}
.nodeset v(xdac.xdrv13.m)=0 v(xdac.xdrv13.mf)=0 v(xdac.xdrv13.q)=0 v(xdac.xdrv13.sc)=0 v(xdac.xdrv13.y)=0 v(xdac.xdrv13.l2)=0 v(xdac.xdrv13.clkb)={dvdd} v(xdac.xdrv13.mb)={dvdd} v(xdac.xdrv13.s)={dvdd} v(xdac.xdrv13.sf)={dvdd} v(xdac.xdrv13.x)={dvdd}
+ v(xdac.xdrv13.l1)={vdd} v(xdac.gp13)=0 v(xdac.gn13)={vdd}
.nodeset v(xdac.xdrv12.m)=0 v(xdac.xdrv12.mf)=0 v(xdac.xdrv12.q)=0 v(xdac.xdrv12.sc)=0 v(xdac.xdrv12.y)=0 v(xdac.xdrv12.l2)=0 v(xdac.xdrv12.clkb)={dvdd} v(xdac.xdrv12.mb)={dvdd} v(xdac.xdrv12.s)={dvdd} v(xdac.xdrv12.sf)={dvdd} v(xdac.xdrv12.x)={dvdd}
+ v(xdac.xdrv12.l1)={vdd} v(xdac.gp12)=0 v(xdac.gn12)={vdd}
.nodeset v(xdac.xdrv11.m)=0 v(xdac.xdrv11.mf)=0 v(xdac.xdrv11.q)=0 v(xdac.xdrv11.sc)=0 v(xdac.xdrv11.y)=0 v(xdac.xdrv11.l2)=0 v(xdac.xdrv11.clkb)={dvdd} v(xdac.xdrv11.mb)={dvdd} v(xdac.xdrv11.s)={dvdd} v(xdac.xdrv11.sf)={dvdd} v(xdac.xdrv11.x)={dvdd}
+ v(xdac.xdrv11.l1)={vdd} v(xdac.gp11)=0 v(xdac.gn11)={vdd}
.nodeset v(xdac.xdrv10.m)=0 v(xdac.xdrv10.mf)=0 v(xdac.xdrv10.q)=0 v(xdac.xdrv10.sc)=0 v(xdac.xdrv10.y)=0 v(xdac.xdrv10.l2)=0 v(xdac.xdrv10.clkb)={dvdd} v(xdac.xdrv10.mb)={dvdd} v(xdac.xdrv10.s)={dvdd} v(xdac.xdrv10.sf)={dvdd} v(xdac.xdrv10.x)={dvdd}
+ v(xdac.xdrv10.l1)={vdd} v(xdac.gp10)=0 v(xdac.gn10)={vdd}
.nodeset v(xdac.xdrv9.m)=0 v(xdac.xdrv9.mf)=0 v(xdac.xdrv9.q)=0 v(xdac.xdrv9.sc)=0 v(xdac.xdrv9.y)=0 v(xdac.xdrv9.l2)=0 v(xdac.xdrv9.clkb)={dvdd} v(xdac.xdrv9.mb)={dvdd} v(xdac.xdrv9.s)={dvdd} v(xdac.xdrv9.sf)={dvdd} v(xdac.xdrv9.x)={dvdd}
+ v(xdac.xdrv9.l1)={vdd} v(xdac.gp9)=0 v(xdac.gn9)={vdd}
.nodeset v(xdac.xdrv8.m)=0 v(xdac.xdrv8.mf)=0 v(xdac.xdrv8.q)=0 v(xdac.xdrv8.sc)=0 v(xdac.xdrv8.y)=0 v(xdac.xdrv8.l2)=0 v(xdac.xdrv8.clkb)={dvdd} v(xdac.xdrv8.mb)={dvdd} v(xdac.xdrv8.s)={dvdd} v(xdac.xdrv8.sf)={dvdd} v(xdac.xdrv8.x)={dvdd}
+ v(xdac.xdrv8.l1)={vdd} v(xdac.gp8)=0 v(xdac.gn8)={vdd}
.nodeset v(xdac.xdrv7.m)=0 v(xdac.xdrv7.mf)=0 v(xdac.xdrv7.q)=0 v(xdac.xdrv7.sc)=0 v(xdac.xdrv7.y)=0 v(xdac.xdrv7.l2)=0 v(xdac.xdrv7.clkb)={dvdd} v(xdac.xdrv7.mb)={dvdd} v(xdac.xdrv7.s)={dvdd} v(xdac.xdrv7.sf)={dvdd} v(xdac.xdrv7.x)={dvdd}
+ v(xdac.xdrv7.l1)={vdd} v(xdac.gp7)=0 v(xdac.gn7)={vdd}
.nodeset v(xdac.xdrv6.m)=0 v(xdac.xdrv6.mf)=0 v(xdac.xdrv6.q)=0 v(xdac.xdrv6.sc)=0 v(xdac.xdrv6.y)=0 v(xdac.xdrv6.l2)=0 v(xdac.xdrv6.clkb)={dvdd} v(xdac.xdrv6.mb)={dvdd} v(xdac.xdrv6.s)={dvdd} v(xdac.xdrv6.sf)={dvdd} v(xdac.xdrv6.x)={dvdd}
+ v(xdac.xdrv6.l1)={vdd} v(xdac.gp6)=0 v(xdac.gn6)={vdd}
.nodeset v(xdac.xdrv5.m)=0 v(xdac.xdrv5.mf)=0 v(xdac.xdrv5.q)=0 v(xdac.xdrv5.sc)=0 v(xdac.xdrv5.y)=0 v(xdac.xdrv5.l2)=0 v(xdac.xdrv5.clkb)={dvdd} v(xdac.xdrv5.mb)={dvdd} v(xdac.xdrv5.s)={dvdd} v(xdac.xdrv5.sf)={dvdd} v(xdac.xdrv5.x)={dvdd}
+ v(xdac.xdrv5.l1)={vdd} v(xdac.gp5)=0 v(xdac.gn5)={vdd}
.nodeset v(xdac.xdrv4.m)=0 v(xdac.xdrv4.mf)=0 v(xdac.xdrv4.q)=0 v(xdac.xdrv4.sc)=0 v(xdac.xdrv4.y)=0 v(xdac.xdrv4.l2)=0 v(xdac.xdrv4.clkb)={dvdd} v(xdac.xdrv4.mb)={dvdd} v(xdac.xdrv4.s)={dvdd} v(xdac.xdrv4.sf)={dvdd} v(xdac.xdrv4.x)={dvdd}
+ v(xdac.xdrv4.l1)={vdd} v(xdac.gp4)=0 v(xdac.gn4)={vdd}
.nodeset v(xdac.xdrv3.m)=0 v(xdac.xdrv3.mf)=0 v(xdac.xdrv3.q)=0 v(xdac.xdrv3.sc)=0 v(xdac.xdrv3.y)=0 v(xdac.xdrv3.l2)=0 v(xdac.xdrv3.clkb)={dvdd} v(xdac.xdrv3.mb)={dvdd} v(xdac.xdrv3.s)={dvdd} v(xdac.xdrv3.sf)={dvdd} v(xdac.xdrv3.x)={dvdd}
+ v(xdac.xdrv3.l1)={vdd} v(xdac.gp3)=0 v(xdac.gn3)={vdd}
.nodeset v(xdac.xdrv2.m)=0 v(xdac.xdrv2.mf)=0 v(xdac.xdrv2.q)=0 v(xdac.xdrv2.sc)=0 v(xdac.xdrv2.y)=0 v(xdac.xdrv2.l2)=0 v(xdac.xdrv2.clkb)={dvdd} v(xdac.xdrv2.mb)={dvdd} v(xdac.xdrv2.s)={dvdd} v(xdac.xdrv2.sf)={dvdd} v(xdac.xdrv2.x)={dvdd}
+ v(xdac.xdrv2.l1)={vdd} v(xdac.gp2)=0 v(xdac.gn2)={vdd}
.nodeset v(xdac.xdrv1.m)=0 v(xdac.xdrv1.mf)=0 v(xdac.xdrv1.q)=0 v(xdac.xdrv1.sc)=0 v(xdac.xdrv1.y)=0 v(xdac.xdrv1.l2)=0 v(xdac.xdrv1.clkb)={dvdd} v(xdac.xdrv1.mb)={dvdd} v(xdac.xdrv1.s)={dvdd} v(xdac.xdrv1.sf)={dvdd} v(xdac.xdrv1.x)={dvdd}
+ v(xdac.xdrv1.l1)={vdd} v(xdac.gp1)=0 v(xdac.gn1)={vdd}
.nodeset v(xdac.xdrv0.m)=0 v(xdac.xdrv0.mf)=0 v(xdac.xdrv0.q)=0 v(xdac.xdrv0.sc)=0 v(xdac.xdrv0.y)=0 v(xdac.xdrv0.l2)=0 v(xdac.xdrv0.clkb)={dvdd} v(xdac.xdrv0.mb)={dvdd} v(xdac.xdrv0.s)={dvdd} v(xdac.xdrv0.sf)={dvdd} v(xdac.xdrv0.x)={dvdd}
+ v(xdac.xdrv0.l1)={vdd} v(xdac.gp0)=0 v(xdac.gn0)={vdd}
.nodeset v(xdac.xdrvb4.m)=0 v(xdac.xdrvb4.mf)=0 v(xdac.xdrvb4.q)=0 v(xdac.xdrvb4.sc)=0 v(xdac.xdrvb4.y)=0 v(xdac.xdrvb4.l2)=0 v(xdac.xdrvb4.clkb)={dvdd} v(xdac.xdrvb4.mb)={dvdd} v(xdac.xdrvb4.s)={dvdd} v(xdac.xdrvb4.sf)={dvdd} v(xdac.xdrvb4.x)={dvdd}
+ v(xdac.xdrvb4.l1)={vdd} v(xdac.gpb4)=0 v(xdac.gnb4)={vdd}
.nodeset v(xdac.xdrvb3.m)=0 v(xdac.xdrvb3.mf)=0 v(xdac.xdrvb3.q)=0 v(xdac.xdrvb3.sc)=0 v(xdac.xdrvb3.y)=0 v(xdac.xdrvb3.l2)=0 v(xdac.xdrvb3.clkb)={dvdd} v(xdac.xdrvb3.mb)={dvdd} v(xdac.xdrvb3.s)={dvdd} v(xdac.xdrvb3.sf)={dvdd} v(xdac.xdrvb3.x)={dvdd}
+ v(xdac.xdrvb3.l1)={vdd} v(xdac.gpb3)=0 v(xdac.gnb3)={vdd}
.nodeset v(xdac.xdrvb2.m)=0 v(xdac.xdrvb2.mf)=0 v(xdac.xdrvb2.q)=0 v(xdac.xdrvb2.sc)=0 v(xdac.xdrvb2.y)=0 v(xdac.xdrvb2.l2)=0 v(xdac.xdrvb2.clkb)={dvdd} v(xdac.xdrvb2.mb)={dvdd} v(xdac.xdrvb2.s)={dvdd} v(xdac.xdrvb2.sf)={dvdd} v(xdac.xdrvb2.x)={dvdd}
+ v(xdac.xdrvb2.l1)={vdd} v(xdac.gpb2)=0 v(xdac.gnb2)={vdd}
.nodeset v(xdac.xdrvb1.m)=0 v(xdac.xdrvb1.mf)=0 v(xdac.xdrvb1.q)=0 v(xdac.xdrvb1.sc)=0 v(xdac.xdrvb1.y)=0 v(xdac.xdrvb1.l2)=0 v(xdac.xdrvb1.clkb)={dvdd} v(xdac.xdrvb1.mb)={dvdd} v(xdac.xdrvb1.s)={dvdd} v(xdac.xdrvb1.sf)={dvdd} v(xdac.xdrvb1.x)={dvdd}
+ v(xdac.xdrvb1.l1)={vdd} v(xdac.gpb1)=0 v(xdac.gnb1)={vdd}
.nodeset v(xdac.xdrvb0.m)=0 v(xdac.xdrvb0.mf)=0 v(xdac.xdrvb0.q)=0 v(xdac.xdrvb0.sc)=0 v(xdac.xdrvb0.y)=0 v(xdac.xdrvb0.l2)=0 v(xdac.xdrvb0.clkb)={dvdd} v(xdac.xdrvb0.mb)={dvdd} v(xdac.xdrvb0.s)={dvdd} v(xdac.xdrvb0.sf)={dvdd} v(xdac.xdrvb0.x)={dvdd}
+ v(xdac.xdrvb0.l1)={vdd} v(xdac.gpb0)=0 v(xdac.gnb0)={vdd}
