* Maitrim output noise deck

* Code held on the switches
.param code=1023 reference=32u

* Supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* Output current sense outside the IP
VSENSEP avdd rtopp 0
VSENSEN avdd rtopn 0

* Reference current, like a cascoded PMOS mirror, and the noise input
IREF avdd iref dc {reference} ac 1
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

* Unit switch gates at AVDD or AVSS, as the latch drivers hold them with RTC off
VGP31 gp31 0 {31 < floor(code / 32) ? vdd : 0}
VGN31 gn31 0 {31 < floor(code / 32) ? 0 : vdd}
VGP30 gp30 0 {30 < floor(code / 32) ? vdd : 0}
VGN30 gn30 0 {30 < floor(code / 32) ? 0 : vdd}
VGP29 gp29 0 {29 < floor(code / 32) ? vdd : 0}
VGN29 gn29 0 {29 < floor(code / 32) ? 0 : vdd}
VGP28 gp28 0 {28 < floor(code / 32) ? vdd : 0}
VGN28 gn28 0 {28 < floor(code / 32) ? 0 : vdd}
VGP27 gp27 0 {27 < floor(code / 32) ? vdd : 0}
VGN27 gn27 0 {27 < floor(code / 32) ? 0 : vdd}
VGP26 gp26 0 {26 < floor(code / 32) ? vdd : 0}
VGN26 gn26 0 {26 < floor(code / 32) ? 0 : vdd}
VGP25 gp25 0 {25 < floor(code / 32) ? vdd : 0}
VGN25 gn25 0 {25 < floor(code / 32) ? 0 : vdd}
VGP24 gp24 0 {24 < floor(code / 32) ? vdd : 0}
VGN24 gn24 0 {24 < floor(code / 32) ? 0 : vdd}
VGP23 gp23 0 {23 < floor(code / 32) ? vdd : 0}
VGN23 gn23 0 {23 < floor(code / 32) ? 0 : vdd}
VGP22 gp22 0 {22 < floor(code / 32) ? vdd : 0}
VGN22 gn22 0 {22 < floor(code / 32) ? 0 : vdd}
VGP21 gp21 0 {21 < floor(code / 32) ? vdd : 0}
VGN21 gn21 0 {21 < floor(code / 32) ? 0 : vdd}
VGP20 gp20 0 {20 < floor(code / 32) ? vdd : 0}
VGN20 gn20 0 {20 < floor(code / 32) ? 0 : vdd}
VGP19 gp19 0 {19 < floor(code / 32) ? vdd : 0}
VGN19 gn19 0 {19 < floor(code / 32) ? 0 : vdd}
VGP18 gp18 0 {18 < floor(code / 32) ? vdd : 0}
VGN18 gn18 0 {18 < floor(code / 32) ? 0 : vdd}
VGP17 gp17 0 {17 < floor(code / 32) ? vdd : 0}
VGN17 gn17 0 {17 < floor(code / 32) ? 0 : vdd}
VGP16 gp16 0 {16 < floor(code / 32) ? vdd : 0}
VGN16 gn16 0 {16 < floor(code / 32) ? 0 : vdd}
VGP15 gp15 0 {15 < floor(code / 32) ? vdd : 0}
VGN15 gn15 0 {15 < floor(code / 32) ? 0 : vdd}
VGP14 gp14 0 {14 < floor(code / 32) ? vdd : 0}
VGN14 gn14 0 {14 < floor(code / 32) ? 0 : vdd}
VGP13 gp13 0 {13 < floor(code / 32) ? vdd : 0}
VGN13 gn13 0 {13 < floor(code / 32) ? 0 : vdd}
VGP12 gp12 0 {12 < floor(code / 32) ? vdd : 0}
VGN12 gn12 0 {12 < floor(code / 32) ? 0 : vdd}
VGP11 gp11 0 {11 < floor(code / 32) ? vdd : 0}
VGN11 gn11 0 {11 < floor(code / 32) ? 0 : vdd}
VGP10 gp10 0 {10 < floor(code / 32) ? vdd : 0}
VGN10 gn10 0 {10 < floor(code / 32) ? 0 : vdd}
VGP9 gp9 0 {9 < floor(code / 32) ? vdd : 0}
VGN9 gn9 0 {9 < floor(code / 32) ? 0 : vdd}
VGP8 gp8 0 {8 < floor(code / 32) ? vdd : 0}
VGN8 gn8 0 {8 < floor(code / 32) ? 0 : vdd}
VGP7 gp7 0 {7 < floor(code / 32) ? vdd : 0}
VGN7 gn7 0 {7 < floor(code / 32) ? 0 : vdd}
VGP6 gp6 0 {6 < floor(code / 32) ? vdd : 0}
VGN6 gn6 0 {6 < floor(code / 32) ? 0 : vdd}
VGP5 gp5 0 {5 < floor(code / 32) ? vdd : 0}
VGN5 gn5 0 {5 < floor(code / 32) ? 0 : vdd}
VGP4 gp4 0 {4 < floor(code / 32) ? vdd : 0}
VGN4 gn4 0 {4 < floor(code / 32) ? 0 : vdd}
VGP3 gp3 0 {3 < floor(code / 32) ? vdd : 0}
VGN3 gn3 0 {3 < floor(code / 32) ? 0 : vdd}
VGP2 gp2 0 {2 < floor(code / 32) ? vdd : 0}
VGN2 gn2 0 {2 < floor(code / 32) ? 0 : vdd}
VGP1 gp1 0 {1 < floor(code / 32) ? vdd : 0}
VGN1 gn1 0 {1 < floor(code / 32) ? 0 : vdd}
VGP0 gp0 0 {0 < floor(code / 32) ? vdd : 0}
VGN0 gn0 0 {0 < floor(code / 32) ? 0 : vdd}

* Binary switch gates, bit b of the code
VGPB4 gpb4 0 {(floor(code / 16) - 2 * floor(code / 32)) == 1 ? vdd : 0}
VGNB4 gnb4 0 {(floor(code / 16) - 2 * floor(code / 32)) == 1 ? 0 : vdd}
VGPB3 gpb3 0 {(floor(code / 8) - 2 * floor(code / 16)) == 1 ? vdd : 0}
VGNB3 gnb3 0 {(floor(code / 8) - 2 * floor(code / 16)) == 1 ? 0 : vdd}
VGPB2 gpb2 0 {(floor(code / 4) - 2 * floor(code / 8)) == 1 ? vdd : 0}
VGNB2 gnb2 0 {(floor(code / 4) - 2 * floor(code / 8)) == 1 ? 0 : vdd}
VGPB1 gpb1 0 {(floor(code / 2) - 2 * floor(code / 4)) == 1 ? vdd : 0}
VGNB1 gnb1 0 {(floor(code / 2) - 2 * floor(code / 4)) == 1 ? 0 : vdd}
VGPB0 gpb0 0 {(floor(code / 1) - 2 * floor(code / 2)) == 1 ? vdd : 0}
VGNB0 gnb0 0 {(floor(code / 1) - 2 * floor(code / 2)) == 1 ? 0 : vdd}

* Start Newton near the answer
.nodeset v(iref)=1.0 v(vbn)=1.0 v(vcasn)=1.45
+ v(outp)={vdd - 250 * code * 1u} v(outn)={vdd - 250 * (1055u - code * 1u)}

* KLU breaks .noise, so this deck keeps the default Sparse solver
.option itl1=400

.control
set wr_singlescale
set wr_vecnames
save v(avdd) v(outp) v(outn) i(vsensep) i(vsensen) v(vbn)

* Full scale and mid scale
foreach code 1023 512
  alterparam code = $code
  reset

  * Read each load from its drop and current
  op
  let load_p = (v(avdd) - v(outp)) / i(vsensep)
  let load_n = (v(avdd) - v(outn)) / i(vsensen)
  let current_p = i(vsensep)
  let current_n = i(vsensen)
  let bias = v(vbn)
  echo "record $code" >> noise_op.txt
  print current_p current_n load_p load_n bias >> noise_op.txt

  * Sweep the differential output noise
  noise v(outp, outn) iref dec 10 1k 100meg
  setplot noise1
  wrdata noise_{$code}.txt onoise_spectrum

  * List every noise generator at 10 kHz and 1 MHz
  foreach spot 10k 1meg
    noise v(outp, outn) iref dec 1 $spot $spot 1
    print all > noise_sources_{$code}_{$spot}.txt
  end
  destroy all
end
.endc
.end
