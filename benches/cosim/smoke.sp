* Encoder d_cosim smoke test

* Clock and reset
vclk clk 0 pulse(0 1.2 10n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 25n 0 25.1n 1.2)

* Encoder and stimulus player in Icarus
aadc [rst_n clk] [drst_n dclk] logic_in
acosim [drst_n dclk] [du31 du30 du29 du28 du27 du26 du25 du24 du23 du22 du21 du20 du19 du18 du17 du16 du15 du14 du13 du12 du11 du10 du9 du8 du7 du6 du5 du4 du3 du2 du1 du0
+ db4 db3 db2 db1 db0 drtz] encoder
adac [du31 du30 du29 du28 du27 du26 du25 du24 du23 du22 du21 du20 du19 du18 du17 du16 du15 du14 du13 du12 du11 du10 du9 du8 du7 du6 du5 du4 du3 du2 du1 du0
+ db4 db3 db2 db1 db0 drtz]
+ [u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0
+ b4 b3 b2 b1 b0 rtz] logic_out

.model logic_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p)
* Pass the file as +stimulus:FILE. Numparam tries to evaluate whatever follows
* an equals sign inside a model string, and fails on most paths. The make target
* writes cosim_smoke.hex beside the image, with RTZ_EN set in words 1 and 4.
.model encoder d_cosim(simulation="ivlng" delay=100p
+ sim_args=["encoder_player.vvp" "+stimulus:cosim_smoke.hex"])

.options noinit

.control
tran 50p 190n

* Time the first unit edge
meas tran t_first when v(u0)=0.6 rise=1
echo "u0 rises at $&t_first s, two CLK rising edges after word 1 is applied at 50 ns"

* Compare bits one clock period apart with the words of the stimulus file
compose times values 80n 100n 120n 140n 160n 180n
compose e_u0 values 0 1 1 1 0 0
compose e_u2 values 0 1 1 1 0 0
compose e_u4 values 0 1 1 0 0 0
compose e_u5 values 0 0 1 0 0 0
compose e_u17 values 0 0 1 0 1 0
compose e_u30 values 0 0 1 0 0 0
compose e_u31 values 0 0 0 0 0 0
compose e_b0 values 0 1 1 0 0 0
compose e_b2 values 0 1 1 0 0 0
compose e_b4 values 0 0 1 0 0 0
compose e_rtz values 0 1 0 0 1 0
let errors = 0
let index = 0
echo "time u0 u2 u4 u5 u17 u30 u31 b0 b2 b4 rtz"
while index < length(times)
  let t = times[index]
  meas tran v_u0 find v(u0) at=$&t
  if (v_u0 gt 0.6) ne e_u0[index]
    let errors = errors + 1
  end
  meas tran v_u2 find v(u2) at=$&t
  if (v_u2 gt 0.6) ne e_u2[index]
    let errors = errors + 1
  end
  meas tran v_u4 find v(u4) at=$&t
  if (v_u4 gt 0.6) ne e_u4[index]
    let errors = errors + 1
  end
  meas tran v_u5 find v(u5) at=$&t
  if (v_u5 gt 0.6) ne e_u5[index]
    let errors = errors + 1
  end
  meas tran v_u17 find v(u17) at=$&t
  if (v_u17 gt 0.6) ne e_u17[index]
    let errors = errors + 1
  end
  meas tran v_u30 find v(u30) at=$&t
  if (v_u30 gt 0.6) ne e_u30[index]
    let errors = errors + 1
  end
  meas tran v_u31 find v(u31) at=$&t
  if (v_u31 gt 0.6) ne e_u31[index]
    let errors = errors + 1
  end
  meas tran v_b0 find v(b0) at=$&t
  if (v_b0 gt 0.6) ne e_b0[index]
    let errors = errors + 1
  end
  meas tran v_b2 find v(b2) at=$&t
  if (v_b2 gt 0.6) ne e_b2[index]
    let errors = errors + 1
  end
  meas tran v_b4 find v(b4) at=$&t
  if (v_b4 gt 0.6) ne e_b4[index]
    let errors = errors + 1
  end
  meas tran v_rtz find v(rtz) at=$&t
  if (v_rtz gt 0.6) ne e_rtz[index]
    let errors = errors + 1
  end
  echo "$&t" $&v_u0 $&v_u2 $&v_u4 $&v_u5 $&v_u17 $&v_u30 $&v_u31 $&v_b0 $&v_b2 $&v_b4 $&v_rtz
  let index = index + 1
end
echo "smoke errors = $&errors"
if errors > 0
  quit 1
end
quit 0
.endc

.end
