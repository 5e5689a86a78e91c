* Switch pair
.subckt switch_pair S GP GN OUTP OUTN AVSS
* 10u/0.45u gives 2 ID/gm of 0.14 to 0.17 V at 32 uA, two fingers share the drain
XSP OUTP GP S AVSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XSN OUTN GN S AVSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends

* Binary switch pairs
* Each toggle couples the full gate swing through the gate-drain overlap into the
* outputs, 7 to 9 fC a switch for the unit's 10 um. The binary switches are scaled
* with their current, so that this charge follows the code rather than the number
* of pairs that toggle, and they keep the unit's current density.
.subckt switch_pair_b4 S GP GN OUTP OUTN AVSS
XSP OUTP GP S AVSS sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XSN OUTN GN S AVSS sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
.ends

.subckt switch_pair_b3 S GP GN OUTP OUTN AVSS
XSP OUTP GP S AVSS sg13_hv_nmos w=2.5u l=0.45u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XSN OUTN GN S AVSS sg13_hv_nmos w=2.5u l=0.45u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
.ends

* 0.63 um fingers, the nearest width on the 10 nm grid with contacts
.subckt switch_pair_b2 S GP GN OUTP OUTN AVSS
XSP OUTP GP S AVSS sg13_hv_nmos w=1.26u l=0.45u ng=2 as=0.4284p ad=0.2394p ps=3.88u pd=2.02u
XSN OUTN GN S AVSS sg13_hv_nmos w=1.26u l=0.45u ng=2 as=0.4284p ad=0.2394p ps=3.88u pd=2.02u
.ends

.subckt switch_pair_b1 S GP GN OUTP OUTN AVSS
XSP OUTP GP S AVSS sg13_hv_nmos w=0.62u l=0.45u ng=2 as=0.2108p ad=0.1178p ps=2.6u pd=1.38u
XSN OUTN GN S AVSS sg13_hv_nmos w=0.62u l=0.45u ng=2 as=0.2108p ad=0.1178p ps=2.6u pd=1.38u
.ends

* One finger of 0.31 um, the kit's narrowest with contacts, gives 0.99 of the
* 1 uA share of a unit's gate charge; two fingers gave twice that
.subckt switch_pair_b0 S GP GN OUTP OUTN AVSS
XSP OUTP GP S AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1054p ps=1.3u pd=1.3u
XSN OUTN GN S AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1054p ps=1.3u pd=1.3u
.ends
