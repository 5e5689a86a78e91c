* Switch pair
.subckt switch_pair S GP GN OUTP OUTN AVSS
* 10u/0.45u gives 2 ID/gm of 0.14 to 0.17 V at 32 uA, two fingers share the drain
XSP OUTP GP S AVSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XSN OUTN GN S AVSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends
