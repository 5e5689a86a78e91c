* Width sweep of single sg13_hv_nmos fingers at the array's gate voltage
* Four 7.92 um parts carry 32 uA as a diode and set the gate, and each finger
* under test sits at the source drain voltage of the array.
I1 0 g 32u
Xd1 g g 0 0 sg13_hv_nmos w=7.92u l=9u ng=1
Xd2 g g 0 0 sg13_hv_nmos w=7.92u l=9u ng=1
Xd3 g g 0 0 sg13_hv_nmos w=7.92u l=9u ng=1
Xd4 g g 0 0 sg13_hv_nmos w=7.92u l=9u ng=1
.param width=1u
Xw dw g 0 0 sg13_hv_nmos w={width} l=9u ng=1
Vw dw 0 0.65
Xr dr g 0 0 sg13_hv_nmos w=7.92u l=9u ng=1
Vr dr 0 0.65
.control
let index = 0
while index < 97
  let w = 0.3u + index*0.1u
  alterparam width=$&w
  reset
  op
  let density = (i(vw)/i(vr))*7.92u/w
  echo "point $&w $&density"
  let index = index + 1
end
.endc
.end
