gm/ID sweeps of the SG13G2 MOS devices

* gmid.py puts the corner's model library and temperature after the title line.
* Every device is 1 um wide in one finger. VDS is 1.0 V for hv and 0.6 V for lv
* devices, and the gate is swept with the source and body at one node.

.param lhv=1u llv=0.13u

* hv NMOS and PMOS
vhvgate ghv 0 0
vhvndrain dhvn 0 1.0
xhvn dhvn ghv 0 0 sg13_hv_nmos w=1u l={lhv} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vhvpdrain ghv dhvp 1.0
xhvp dhvp 0 ghv ghv sg13_hv_pmos w=1u l={lhv} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lv NMOS and PMOS
vlvgate glv 0 0
vlvndrain dlvn 0 0.6
xlvn dlvn glv 0 0 sg13_lv_nmos w=1u l={llv} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vlvpdrain glv dlvp 0.6
xlvp dlvp 0 glv glv sg13_lv_pmos w=1u l={llv} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
* sweep hv devices
foreach length 0.45u 1u 2u 5u 10u
  alterparam lhv = $length
  reset
  save @n.xhvn.nsg13_hv_nmos[ids] @n.xhvn.nsg13_hv_nmos[gm] @n.xhvn.nsg13_hv_nmos[gds] @n.xhvn.nsg13_hv_nmos[vth]
  save @n.xhvp.nsg13_hv_pmos[ids] @n.xhvp.nsg13_hv_pmos[gm] @n.xhvp.nsg13_hv_pmos[gds] @n.xhvp.nsg13_hv_pmos[vth]
  dc vhvgate 0 3.3 0.02
  wrdata hv_nmos_l$length @n.xhvn.nsg13_hv_nmos[ids] @n.xhvn.nsg13_hv_nmos[gm] @n.xhvn.nsg13_hv_nmos[gds] @n.xhvn.nsg13_hv_nmos[vth]
  wrdata hv_pmos_l$length @n.xhvp.nsg13_hv_pmos[ids] @n.xhvp.nsg13_hv_pmos[gm] @n.xhvp.nsg13_hv_pmos[gds] @n.xhvp.nsg13_hv_pmos[vth]
  destroy all
end

* sweep lv devices
foreach length 0.13u 0.5u 1u 2u 5u
  alterparam llv = $length
  reset
  save @n.xlvn.nsg13_lv_nmos[ids] @n.xlvn.nsg13_lv_nmos[gm] @n.xlvn.nsg13_lv_nmos[gds] @n.xlvn.nsg13_lv_nmos[vth]
  save @n.xlvp.nsg13_lv_pmos[ids] @n.xlvp.nsg13_lv_pmos[gm] @n.xlvp.nsg13_lv_pmos[gds] @n.xlvp.nsg13_lv_pmos[vth]
  dc vlvgate 0 1.5 0.01
  wrdata lv_nmos_l$length @n.xlvn.nsg13_lv_nmos[ids] @n.xlvn.nsg13_lv_nmos[gm] @n.xlvn.nsg13_lv_nmos[gds] @n.xlvn.nsg13_lv_nmos[vth]
  wrdata lv_pmos_l$length @n.xlvp.nsg13_lv_pmos[ids] @n.xlvp.nsg13_lv_pmos[gm] @n.xlvp.nsg13_lv_pmos[gds] @n.xlvp.nsg13_lv_pmos[vth]
  destroy all
end
.endc

.end
