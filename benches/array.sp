Cell array unit current testbench

.param unit=0

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference, like the output of a cascoded PMOS mirror
iref avdd iref 32u
rshunt avdd iref 1G
cshunt avdd iref 1p

* bias mirror at trim code 16
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xbias avdd 0 dvdd 0 iref trim4 trim3 trim2 trim1 trim0 vbn vcasn bias_mirror

* load resistors, tops at vdd through sense sources
vsensep avdd rtopp 0
vsensen avdd rtopn 0
xload rtopp rtopn outp outn 0 load_resistors

* unit {unit} on OUTP, every other cell on OUTN
vgp31 gp31 0 {unit == 31 ? vdd : 0}
vgn31 gn31 0 {unit == 31 ? 0 : vdd}
vgp30 gp30 0 {unit == 30 ? vdd : 0}
vgn30 gn30 0 {unit == 30 ? 0 : vdd}
vgp29 gp29 0 {unit == 29 ? vdd : 0}
vgn29 gn29 0 {unit == 29 ? 0 : vdd}
vgp28 gp28 0 {unit == 28 ? vdd : 0}
vgn28 gn28 0 {unit == 28 ? 0 : vdd}
vgp27 gp27 0 {unit == 27 ? vdd : 0}
vgn27 gn27 0 {unit == 27 ? 0 : vdd}
vgp26 gp26 0 {unit == 26 ? vdd : 0}
vgn26 gn26 0 {unit == 26 ? 0 : vdd}
vgp25 gp25 0 {unit == 25 ? vdd : 0}
vgn25 gn25 0 {unit == 25 ? 0 : vdd}
vgp24 gp24 0 {unit == 24 ? vdd : 0}
vgn24 gn24 0 {unit == 24 ? 0 : vdd}
vgp23 gp23 0 {unit == 23 ? vdd : 0}
vgn23 gn23 0 {unit == 23 ? 0 : vdd}
vgp22 gp22 0 {unit == 22 ? vdd : 0}
vgn22 gn22 0 {unit == 22 ? 0 : vdd}
vgp21 gp21 0 {unit == 21 ? vdd : 0}
vgn21 gn21 0 {unit == 21 ? 0 : vdd}
vgp20 gp20 0 {unit == 20 ? vdd : 0}
vgn20 gn20 0 {unit == 20 ? 0 : vdd}
vgp19 gp19 0 {unit == 19 ? vdd : 0}
vgn19 gn19 0 {unit == 19 ? 0 : vdd}
vgp18 gp18 0 {unit == 18 ? vdd : 0}
vgn18 gn18 0 {unit == 18 ? 0 : vdd}
vgp17 gp17 0 {unit == 17 ? vdd : 0}
vgn17 gn17 0 {unit == 17 ? 0 : vdd}
vgp16 gp16 0 {unit == 16 ? vdd : 0}
vgn16 gn16 0 {unit == 16 ? 0 : vdd}
vgp15 gp15 0 {unit == 15 ? vdd : 0}
vgn15 gn15 0 {unit == 15 ? 0 : vdd}
vgp14 gp14 0 {unit == 14 ? vdd : 0}
vgn14 gn14 0 {unit == 14 ? 0 : vdd}
vgp13 gp13 0 {unit == 13 ? vdd : 0}
vgn13 gn13 0 {unit == 13 ? 0 : vdd}
vgp12 gp12 0 {unit == 12 ? vdd : 0}
vgn12 gn12 0 {unit == 12 ? 0 : vdd}
vgp11 gp11 0 {unit == 11 ? vdd : 0}
vgn11 gn11 0 {unit == 11 ? 0 : vdd}
vgp10 gp10 0 {unit == 10 ? vdd : 0}
vgn10 gn10 0 {unit == 10 ? 0 : vdd}
vgp9 gp9 0 {unit == 9 ? vdd : 0}
vgn9 gn9 0 {unit == 9 ? 0 : vdd}
vgp8 gp8 0 {unit == 8 ? vdd : 0}
vgn8 gn8 0 {unit == 8 ? 0 : vdd}
vgp7 gp7 0 {unit == 7 ? vdd : 0}
vgn7 gn7 0 {unit == 7 ? 0 : vdd}
vgp6 gp6 0 {unit == 6 ? vdd : 0}
vgn6 gn6 0 {unit == 6 ? 0 : vdd}
vgp5 gp5 0 {unit == 5 ? vdd : 0}
vgn5 gn5 0 {unit == 5 ? 0 : vdd}
vgp4 gp4 0 {unit == 4 ? vdd : 0}
vgn4 gn4 0 {unit == 4 ? 0 : vdd}
vgp3 gp3 0 {unit == 3 ? vdd : 0}
vgn3 gn3 0 {unit == 3 ? 0 : vdd}
vgp2 gp2 0 {unit == 2 ? vdd : 0}
vgn2 gn2 0 {unit == 2 ? 0 : vdd}
vgp1 gp1 0 {unit == 1 ? vdd : 0}
vgn1 gn1 0 {unit == 1 ? 0 : vdd}
vgp0 gp0 0 {unit == 0 ? vdd : 0}
vgn0 gn0 0 {unit == 0 ? 0 : vdd}
vgpb4 gpb4 0 0
vgnb4 gnb4 0 {vdd}
vgpb3 gpb3 0 0
vgnb3 gnb3 0 {vdd}
vgpb2 gpb2 0 0
vgnb2 gnb2 0 {vdd}
vgpb1 gpb1 0 0
vgnb1 gnb1 0 {vdd}
vgpb0 gpb0 0 0
vgnb0 gnb0 0 {vdd}

xarray avdd vbn vcasn 0 gp31 gp30 gp29 gp28 gp27 gp26 gp25 gp24 gp23 gp22 gp21 gp20 gp19 gp18 gp17 gp16
+ gp15 gp14 gp13 gp12 gp11 gp10 gp9 gp8 gp7 gp6 gp5 gp4 gp3 gp2 gp1 gp0 gn31 gn30 gn29 gn28 gn27
+ gn26 gn25 gn24 gn23 gn22 gn21 gn20 gn19 gn18 gn17 gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7
+ gn6 gn5 gn4 gn3 gn2 gn1 gn0 gpb4 gpb3 gpb2 gpb1 gpb0 gnb4 gnb3 gnb2 gnb1 gnb0 avdd 0 outp outn cell_array

* one operating point a unit, keeping the run's mismatch
.control
let index = 0
while index < 32
  alterparam unit = $&index
  reset
  op
  let current = i(vsensep) * 1e6
  echo "unit_ua = $&current"
  let index = index + 1
end
.endc

.end
