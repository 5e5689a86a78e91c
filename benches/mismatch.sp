* Maitrim mismatch deck

* Supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* Output current sense outside the IP
VSENSEP avdd rtopp 0
VSENSEN avdd rtopn 0

* Reference current, like a cascoded PMOS mirror
IREF avdd iref 32u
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
XARRAY avdd vbn vcasn 0
+ gp31 gp30 gp29 gp28 gp27 gp26 gp25 gp24 gp23 gp22 gp21 gp20 gp19 gp18 gp17 gp16 gp15 gp14 gp13 gp12 gp11 gp10 gp9 gp8 gp7 gp6 gp5 gp4 gp3 gp2 gp1 gp0
+ gn31 gn30 gn29 gn28 gn27 gn26 gn25 gn24 gn23 gn22 gn21 gn20 gn19 gn18 gn17 gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1 gn0
+ gpb4 gpb3 gpb2 gpb1 gpb0 gnb4 gnb3 gnb2 gnb1 gnb0 avdd 0 outp outn cell_array
XLOAD rtopp rtopn outp outn 0 load_resistors

* Switch gates at AVDD or AVSS, as the latch drivers hold them, every cell on OUTN to start
VGP31 gp31 0 0
VGN31 gn31 0 {vdd}
VGP30 gp30 0 0
VGN30 gn30 0 {vdd}
VGP29 gp29 0 0
VGN29 gn29 0 {vdd}
VGP28 gp28 0 0
VGN28 gn28 0 {vdd}
VGP27 gp27 0 0
VGN27 gn27 0 {vdd}
VGP26 gp26 0 0
VGN26 gn26 0 {vdd}
VGP25 gp25 0 0
VGN25 gn25 0 {vdd}
VGP24 gp24 0 0
VGN24 gn24 0 {vdd}
VGP23 gp23 0 0
VGN23 gn23 0 {vdd}
VGP22 gp22 0 0
VGN22 gn22 0 {vdd}
VGP21 gp21 0 0
VGN21 gn21 0 {vdd}
VGP20 gp20 0 0
VGN20 gn20 0 {vdd}
VGP19 gp19 0 0
VGN19 gn19 0 {vdd}
VGP18 gp18 0 0
VGN18 gn18 0 {vdd}
VGP17 gp17 0 0
VGN17 gn17 0 {vdd}
VGP16 gp16 0 0
VGN16 gn16 0 {vdd}
VGP15 gp15 0 0
VGN15 gn15 0 {vdd}
VGP14 gp14 0 0
VGN14 gn14 0 {vdd}
VGP13 gp13 0 0
VGN13 gn13 0 {vdd}
VGP12 gp12 0 0
VGN12 gn12 0 {vdd}
VGP11 gp11 0 0
VGN11 gn11 0 {vdd}
VGP10 gp10 0 0
VGN10 gn10 0 {vdd}
VGP9 gp9 0 0
VGN9 gn9 0 {vdd}
VGP8 gp8 0 0
VGN8 gn8 0 {vdd}
VGP7 gp7 0 0
VGN7 gn7 0 {vdd}
VGP6 gp6 0 0
VGN6 gn6 0 {vdd}
VGP5 gp5 0 0
VGN5 gn5 0 {vdd}
VGP4 gp4 0 0
VGN4 gn4 0 {vdd}
VGP3 gp3 0 0
VGN3 gn3 0 {vdd}
VGP2 gp2 0 0
VGN2 gn2 0 {vdd}
VGP1 gp1 0 0
VGN1 gn1 0 {vdd}
VGP0 gp0 0 0
VGN0 gn0 0 {vdd}
VGPB4 gpb4 0 0
VGNB4 gnb4 0 {vdd}
VGPB3 gpb3 0 0
VGNB3 gnb3 0 {vdd}
VGPB2 gpb2 0 0
VGNB2 gnb2 0 {vdd}
VGPB1 gpb1 0 0
VGNB1 gnb1 0 {vdd}
VGPB0 gpb0 0 0
VGNB0 gnb0 0 {vdd}

* Start Newton near the answer
* Without these guesses every operating point went through gmin stepping, about
* 400 iterations against 50. Some mismatch samples still need about 130
* iterations from here, so the limit is raised to keep them off gmin stepping.
.nodeset v(iref)=1.0 v(vbn)=1.0 v(vcasn)=1.45 v(outp)={vdd} v(outn)={vdd-0.26}
* 1 Tohm from every node to ground gives the isolation devices' drains, which leakage alone sets in the
* off cells, a defined operating point. Without it 12 of the 40 operating points went to gmin or source
* stepping after the isolation devices were added (86 s against 25 s on sample 1 at tt), and the readings
* moved by at most 0.11 nA.
.option klu itl1=400 rshunt=1e12

.control
save i(vsensep) i(vsensen) v(vbn) v(avdd)

* Every cell on OUTN, then each cell alone on OUTP (record 32 + b for binary bit b), then every
* cell on OUTN again, which must repeat the first reading. The selected cell's two gate sources
* are altered in place, so the circuit is parsed once and each operating point starts from the
* one before (9.1 s against 59.5 s of CPU at tt on one sample, with the same record).
op
let outp = i(vsensep)
let outn = i(vsensen)
let bias = v(vbn)
echo "record -1" >> mismatch.txt
print outp outn bias >> mismatch.txt
let supply = v(avdd)
set supply = "$&supply"
destroy all
let selection = 0
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 b0 b1 b2 b3 b4
  alter vgp$cell dc = $supply
  alter vgn$cell dc = 0
  op
  let outp = i(vsensep)
  let outn = i(vsensen)
  let bias = v(vbn)
  echo "record $&selection" >> mismatch.txt
  print outp outn bias >> mismatch.txt
  alter vgp$cell dc = 0
  alter vgn$cell dc = $supply
  destroy all
  let selection = selection + 1
end

* Parse the deck again for the repeat, so that it starts from the first reading's state. From the
* last cell's state, Newton lands within its tolerance but elsewhere on the flat bias node (VBN
* 1.1 uV and OUTN 5 nA away on sample 1 at tt), since the isolation devices' drains are set by
* leakage. The re-parse draws the same mismatch, which this reading checks.
reset
op
let outp = i(vsensep)
let outn = i(vsensen)
let bias = v(vbn)
echo "record repeat" >> mismatch.txt
print outp outn bias >> mismatch.txt
destroy all

* Raise the reference by 1% for gm/ID of the array
alter iref dc = 32.32u
op
let outp = i(vsensep)
let outn = i(vsensen)
let bias = v(vbn)
echo "record raised" >> mismatch.txt
print outp outn bias >> mismatch.txt
.endc
.end
