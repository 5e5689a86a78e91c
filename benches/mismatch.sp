* Maitrim mismatch deck

* Selected cell on OUTP (unit 0 to 31, binary bit b as 32 + b, -1 for none)
.param selected=-1 reference=32u

* Supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* Output current sense outside the IP
VSENSEP avdd rtopp 0
VSENSEN avdd rtopn 0

* Reference current, like a cascoded PMOS mirror
IREF avdd iref {reference}
RREF avdd iref 1g
CREF avdd iref 1p

* Trim code 16 through kit buffers
VTRIMHIGH trimhigh 0 {dvdd}
XBT4 trim4 trimhigh dvdd 0 sg13g2_buf_2
XBT3 trim3 0 dvdd 0 sg13g2_buf_2
XBT2 trim2 0 dvdd 0 sg13g2_buf_2
XBT1 trim1 0 dvdd 0 sg13g2_buf_2
XBT0 trim0 0 dvdd 0 sg13g2_buf_2

* Bias mirror, cell array and loads
XBIAS avdd 0 dvdd 0 iref trim4 trim3 trim2 trim1 trim0 vbn vcasn bias_mirror
XARRAY vbn vcasn 0
+ gp31 gp30 gp29 gp28 gp27 gp26 gp25 gp24 gp23 gp22 gp21 gp20 gp19 gp18 gp17 gp16 gp15 gp14 gp13 gp12 gp11 gp10 gp9 gp8 gp7 gp6 gp5 gp4 gp3 gp2 gp1 gp0
+ gn31 gn30 gn29 gn28 gn27 gn26 gn25 gn24 gn23 gn22 gn21 gn20 gn19 gn18 gn17 gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1 gn0
+ gpb4 gpb3 gpb2 gpb1 gpb0 gnb4 gnb3 gnb2 gnb1 gnb0 outp outn cell_array
XLOAD rtopp rtopn outp outn 0 load_resistors

* Unit switch gates at AVDD or AVSS, as the latch drivers hold them
VGP31 gp31 0 {selected == 31 ? vdd : 0}
VGN31 gn31 0 {selected == 31 ? 0 : vdd}
VGP30 gp30 0 {selected == 30 ? vdd : 0}
VGN30 gn30 0 {selected == 30 ? 0 : vdd}
VGP29 gp29 0 {selected == 29 ? vdd : 0}
VGN29 gn29 0 {selected == 29 ? 0 : vdd}
VGP28 gp28 0 {selected == 28 ? vdd : 0}
VGN28 gn28 0 {selected == 28 ? 0 : vdd}
VGP27 gp27 0 {selected == 27 ? vdd : 0}
VGN27 gn27 0 {selected == 27 ? 0 : vdd}
VGP26 gp26 0 {selected == 26 ? vdd : 0}
VGN26 gn26 0 {selected == 26 ? 0 : vdd}
VGP25 gp25 0 {selected == 25 ? vdd : 0}
VGN25 gn25 0 {selected == 25 ? 0 : vdd}
VGP24 gp24 0 {selected == 24 ? vdd : 0}
VGN24 gn24 0 {selected == 24 ? 0 : vdd}
VGP23 gp23 0 {selected == 23 ? vdd : 0}
VGN23 gn23 0 {selected == 23 ? 0 : vdd}
VGP22 gp22 0 {selected == 22 ? vdd : 0}
VGN22 gn22 0 {selected == 22 ? 0 : vdd}
VGP21 gp21 0 {selected == 21 ? vdd : 0}
VGN21 gn21 0 {selected == 21 ? 0 : vdd}
VGP20 gp20 0 {selected == 20 ? vdd : 0}
VGN20 gn20 0 {selected == 20 ? 0 : vdd}
VGP19 gp19 0 {selected == 19 ? vdd : 0}
VGN19 gn19 0 {selected == 19 ? 0 : vdd}
VGP18 gp18 0 {selected == 18 ? vdd : 0}
VGN18 gn18 0 {selected == 18 ? 0 : vdd}
VGP17 gp17 0 {selected == 17 ? vdd : 0}
VGN17 gn17 0 {selected == 17 ? 0 : vdd}
VGP16 gp16 0 {selected == 16 ? vdd : 0}
VGN16 gn16 0 {selected == 16 ? 0 : vdd}
VGP15 gp15 0 {selected == 15 ? vdd : 0}
VGN15 gn15 0 {selected == 15 ? 0 : vdd}
VGP14 gp14 0 {selected == 14 ? vdd : 0}
VGN14 gn14 0 {selected == 14 ? 0 : vdd}
VGP13 gp13 0 {selected == 13 ? vdd : 0}
VGN13 gn13 0 {selected == 13 ? 0 : vdd}
VGP12 gp12 0 {selected == 12 ? vdd : 0}
VGN12 gn12 0 {selected == 12 ? 0 : vdd}
VGP11 gp11 0 {selected == 11 ? vdd : 0}
VGN11 gn11 0 {selected == 11 ? 0 : vdd}
VGP10 gp10 0 {selected == 10 ? vdd : 0}
VGN10 gn10 0 {selected == 10 ? 0 : vdd}
VGP9 gp9 0 {selected == 9 ? vdd : 0}
VGN9 gn9 0 {selected == 9 ? 0 : vdd}
VGP8 gp8 0 {selected == 8 ? vdd : 0}
VGN8 gn8 0 {selected == 8 ? 0 : vdd}
VGP7 gp7 0 {selected == 7 ? vdd : 0}
VGN7 gn7 0 {selected == 7 ? 0 : vdd}
VGP6 gp6 0 {selected == 6 ? vdd : 0}
VGN6 gn6 0 {selected == 6 ? 0 : vdd}
VGP5 gp5 0 {selected == 5 ? vdd : 0}
VGN5 gn5 0 {selected == 5 ? 0 : vdd}
VGP4 gp4 0 {selected == 4 ? vdd : 0}
VGN4 gn4 0 {selected == 4 ? 0 : vdd}
VGP3 gp3 0 {selected == 3 ? vdd : 0}
VGN3 gn3 0 {selected == 3 ? 0 : vdd}
VGP2 gp2 0 {selected == 2 ? vdd : 0}
VGN2 gn2 0 {selected == 2 ? 0 : vdd}
VGP1 gp1 0 {selected == 1 ? vdd : 0}
VGN1 gn1 0 {selected == 1 ? 0 : vdd}
VGP0 gp0 0 {selected == 0 ? vdd : 0}
VGN0 gn0 0 {selected == 0 ? 0 : vdd}

* Binary switch gates, bit b selected as 32 + b
VGPB4 gpb4 0 {selected == 36 ? vdd : 0}
VGNB4 gnb4 0 {selected == 36 ? 0 : vdd}
VGPB3 gpb3 0 {selected == 35 ? vdd : 0}
VGNB3 gnb3 0 {selected == 35 ? 0 : vdd}
VGPB2 gpb2 0 {selected == 34 ? vdd : 0}
VGNB2 gnb2 0 {selected == 34 ? 0 : vdd}
VGPB1 gpb1 0 {selected == 33 ? vdd : 0}
VGNB1 gnb1 0 {selected == 33 ? 0 : vdd}
VGPB0 gpb0 0 {selected == 32 ? vdd : 0}
VGNB0 gnb0 0 {selected == 32 ? 0 : vdd}

* Start Newton near the answer
* Without these guesses every operating point went through gmin stepping, about
* 400 iterations against 50. Some mismatch samples still need about 130
* iterations from here, so the limit is raised to keep them off gmin stepping.
.nodeset v(iref)=1.0 v(vbn)=1.0 v(vcasn)=1.45 v(outp)={vdd} v(outn)={vdd-0.26}
.option klu itl1=400

.control
save i(vsensep) i(vsensen) v(vbn)

* Every cell on OUTN, then each cell alone on OUTP
let selection = -1
while selection < 37
  alterparam selected = $&selection
  reset
  op
  let outp = i(vsensep)
  let outn = i(vsensen)
  let bias = v(vbn)
  echo "record $&selection" >> mismatch.txt
  print outp outn bias >> mismatch.txt
  destroy all
  let selection = selection + 1
end

* Every cell on OUTN again, which must repeat the first reading
alterparam selected = -1
reset
op
let outp = i(vsensep)
let outn = i(vsensen)
let bias = v(vbn)
echo "record repeat" >> mismatch.txt
print outp outn bias >> mismatch.txt
destroy all

* Raise the reference by 1% for gm/ID of the array
alterparam reference = 32.32u
reset
op
let outp = i(vsensep)
let outn = i(vsensen)
let bias = v(vbn)
echo "record raised" >> mismatch.txt
print outp outn bias >> mismatch.txt
.endc
.end
