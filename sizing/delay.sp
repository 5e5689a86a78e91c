Delay and switch sizing sweeps
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
.param vlv=1.2 vhv=3.3
.param wn=1 fo=1 wsw=10 lsw=0.45 isw=32u vsb=0

* Supplies and edges
VLV lv 0 {vlv}
VHV hv 0 {vhv}
VINL inl 0 pulse(0 {vlv} 1n 100p 100p 4n 10n)
VINH inh 0 pulse(0 {vhv} 1n 100p 100p 4n 10n)
VCL cinl 0 pulse(0 {vlv} 1n 200p 200p 4n 10n)
VCH cinh 0 pulse(0 {vhv} 1n 200p 200p 4n 10n)

* Low-voltage chain: shaping stage, stage under test, fanout load
XSLN al inl 0 0 sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
XSLP al inl lv lv sg13_lv_pmos w={2*wn*1u} l=0.13u ng=1 as={2*wn*0.34p} ad={2*wn*0.34p} ps={4*wn*1u+0.68u} pd={4*wn*1u+0.68u}
XDLN bl al 0 0 sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
XDLP bl al lv lv sg13_lv_pmos w={2*wn*1u} l=0.13u ng=1 as={2*wn*0.34p} ad={2*wn*0.34p} ps={4*wn*1u+0.68u} pd={4*wn*1u+0.68u}
XFLN cl bl 0 0 sg13_lv_nmos w={fo*wn*1u} l=0.13u ng=1 as={fo*wn*0.34p} ad={fo*wn*0.34p} ps={2*fo*wn*1u+0.68u} pd={2*fo*wn*1u+0.68u}
XFLP cl bl lv lv sg13_lv_pmos w={2*fo*wn*1u} l=0.13u ng=1 as={2*fo*wn*0.34p} ad={2*fo*wn*0.34p} ps={4*fo*wn*1u+0.68u} pd={4*fo*wn*1u+0.68u}

* High-voltage chain, same ratio at L = 0.45 um
XSHN ah inh 0 0 sg13_hv_nmos w={wn*1u} l=0.45u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
XSHP ah inh hv hv sg13_hv_pmos w={2*wn*1u} l=0.45u ng=1 as={2*wn*0.34p} ad={2*wn*0.34p} ps={4*wn*1u+0.68u} pd={4*wn*1u+0.68u}
XDHN bh ah 0 0 sg13_hv_nmos w={wn*1u} l=0.45u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
XDHP bh ah hv hv sg13_hv_pmos w={2*wn*1u} l=0.45u ng=1 as={2*wn*0.34p} ad={2*wn*0.34p} ps={4*wn*1u+0.68u} pd={4*wn*1u+0.68u}
XFHN ch bh 0 0 sg13_hv_nmos w={fo*wn*1u} l=0.45u ng=1 as={fo*wn*0.34p} ad={fo*wn*0.34p} ps={2*fo*wn*1u+0.68u} pd={2*fo*wn*1u+0.68u}
XFHP ch bh hv hv sg13_hv_pmos w={2*fo*wn*1u} l=0.45u ng=1 as={2*fo*wn*0.34p} ad={2*fo*wn*0.34p} ps={4*fo*wn*1u+0.68u} pd={4*fo*wn*1u+0.68u}

* Input capacitance copies, driven straight from a ramp
XCLN dl cinl 0 0 sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
XCLP dl cinl lv lv sg13_lv_pmos w={2*wn*1u} l=0.13u ng=1 as={2*wn*0.34p} ad={2*wn*0.34p} ps={4*wn*1u+0.68u} pd={4*wn*1u+0.68u}
XCHN dh cinh 0 0 sg13_hv_nmos w={wn*1u} l=0.45u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
XCHP dh cinh hv hv sg13_hv_pmos w={2*wn*1u} l=0.45u ng=1 as={2*wn*0.34p} ad={2*wn*0.34p} ps={4*wn*1u+0.68u} pd={4*wn*1u+0.68u}

* Switch at its source current, diode connected, source lifted by vsb
ISW hv sd {isw}
XSW sd sd ss 0 sg13_hv_nmos w={wsw*1u} l={lsw*1u} ng=2 as={wsw*0.34p} ad={wsw*0.095p} ps={2*wsw*1u+1.36u} pd={wsw*1u+0.76u}
VSB ss 0 {vsb}

.control
* Sweep inverter width and fanout
foreach w 0.5 1 2
  foreach f 1 2 4
    alterparam wn=$w
    alterparam fo=$f
    reset
    tran 2p 8n
    meas tran vl find v(lv) at=0.5n
    meas tran vh find v(hv) at=0.5n
    let vlh = vl / 2
    let vhh = vh / 2
    meas tran lv_in_r when v(al)=$&vlh rise=1
    meas tran lv_out_f when v(bl)=$&vlh fall=1
    meas tran lv_in_f when v(al)=$&vlh fall=1
    meas tran lv_out_r when v(bl)=$&vlh rise=1
    meas tran hv_in_r when v(ah)=$&vhh rise=1
    meas tran hv_out_f when v(bh)=$&vhh fall=1
    meas tran hv_in_f when v(ah)=$&vhh fall=1
    meas tran hv_out_r when v(bh)=$&vhh rise=1
    meas tran lv_q integ i(VCL) from=0.9n to=3n
    meas tran hv_q integ i(VCH) from=0.9n to=3n
    let lv_tphl = 1e12 * (lv_out_f - lv_in_r)
    let lv_tplh = 1e12 * (lv_out_r - lv_in_f)
    let hv_tphl = 1e12 * (hv_out_f - hv_in_r)
    let hv_tplh = 1e12 * (hv_out_r - hv_in_f)
    let lv_cin = -1e15 * lv_q / vl
    let hv_cin = -1e15 * hv_q / vh
    echo "row inverter lv $w $f $&lv_tphl $&lv_tplh $&lv_cin"
    echo "row inverter hv $w $f $&hv_tphl $&hv_tplh $&hv_cin"
  end
end

* Sweep switch width and source lift at 32 uA
foreach l 0.45 0.6
  foreach w 4 6 8 10 12 16
    foreach b 0 1.5
      alterparam wsw=$w
      alterparam lsw=$l
      alterparam vsb=$b
      reset
      dc ISW 31.68u 32.32u 0.32u
      let vgs = v(sd) - v(ss)
      let gm = 0.64u / (vgs[2] - vgs[0])
      let vov = 2 * 32u / gm
      let vgs_mid = vgs[1]
      let gm_us = 1e6 * gm
      echo "row switch hv $w $l $b $&vgs_mid $&vov $&gm_us"
    end
  end
end
.endc
.end
