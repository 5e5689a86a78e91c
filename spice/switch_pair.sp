* Switch pair
.subckt switch_pair S GP GN ISO RZ OUTP OUTN AVDD AVSS

* Steer the cell current
* The isolation device sets the drain A, so the switch sits near the edge of triode and S
* stays at 2.06 V at tt and 1.73 V at slow. 5 um, one finger, keeps node A small: after a
* switch turns off, A recharges from the output through the isolation device in weak
* inversion, and that tail scales with C_A (at 10 um it was 0.68 uA at the end of a
* full-scale step's period at tt, at 5 um 0.38 uA).
XSP AP GP S AVSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.9p ps=10.68u pd=0.76u
XSN AN GN S AVSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.9p ps=10.68u pd=0.76u

* Isolate the outputs
* A cascode with ISO at AVDD. The switch's width, so the two share one strip of diffusion.
* Its gate-drain overlap couples ISO's rise into the outputs, 25 mV at tt in RTZ mode.
XIP OUTP ISO AP AVSS sg13_hv_nmos w=5u l=0.45u ng=1 as=0p ad=1.7p ps=0u pd=10.68u
XIN OUTN ISO AN AVSS sg13_hv_nmos w=5u l=0.45u ng=1 as=0p ad=1.7p ps=0u pd=10.68u

* Return to zero
* Carries 32 uA from AVDD with RZ high and holds A at 2.08 V at tt (1.77 V at slow), 70 mV
* below its data-phase level, so S stays up and each data phase draws little charge.
* 2 um keeps the RZ line near 5 fF a gate.
XRP AVDD RZ AP AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN AVDD RZ AN AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

* Binary switch pairs
* Each toggle couples the gate swing through the gate-drain overlap into node A, and each
* data phase draws C_A times the swing of A from the outputs. All three devices scale with
* the cell's current, so that these charges follow the code rather than the number of
* pairs that toggle, and the switches keep the unit's current density.
.subckt switch_pair_b4 S GP GN ISO RZ OUTP OUTN AVDD AVSS
XSP AP GP S AVSS sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.95p ps=5.68u pd=0.76u
XSN AN GN S AVSS sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.95p ps=5.68u pd=0.76u
XIP OUTP ISO AP AVSS sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0p ad=0.85p ps=0u pd=5.68u
XIN OUTN ISO AN AVSS sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0p ad=0.85p ps=0u pd=5.68u
XRP AVDD RZ AP AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRN AVDD RZ AN AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt switch_pair_b3 S GP GN ISO RZ OUTP OUTN AVDD AVSS
XSP AP GP S AVSS sg13_hv_nmos w=1.26u l=0.45u ng=1 as=0.4284p ad=0.4788p ps=3.2u pd=0.76u
XSN AN GN S AVSS sg13_hv_nmos w=1.26u l=0.45u ng=1 as=0.4284p ad=0.4788p ps=3.2u pd=0.76u
XIP OUTP ISO AP AVSS sg13_hv_nmos w=1.26u l=0.45u ng=1 as=0p ad=0.4284p ps=0u pd=3.2u
XIN OUTN ISO AN AVSS sg13_hv_nmos w=1.26u l=0.45u ng=1 as=0p ad=0.4284p ps=0u pd=3.2u
XRP AVDD RZ AP AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN AVDD RZ AN AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

* 0.62 um and below: the narrowest widths with contacts set the floor, so the RTZ devices
* of the three smallest cells and both devices of the two smallest stay at 0.31 um.
.subckt switch_pair_b2 S GP GN ISO RZ OUTP OUTN AVDD AVSS
XSP AP GP S AVSS sg13_hv_nmos w=0.62u l=0.45u ng=1 as=0.2108p ad=0.2356p ps=1.92u pd=0.76u
XSN AN GN S AVSS sg13_hv_nmos w=0.62u l=0.45u ng=1 as=0.2108p ad=0.2356p ps=1.92u pd=0.76u
XIP OUTP ISO AP AVSS sg13_hv_nmos w=0.62u l=0.45u ng=1 as=0p ad=0.2108p ps=0u pd=1.92u
XIN OUTN ISO AN AVSS sg13_hv_nmos w=0.62u l=0.45u ng=1 as=0p ad=0.2108p ps=0u pd=1.92u
XRP AVDD RZ AP AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1054p ps=1.3u pd=1.3u
XRN AVDD RZ AN AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1054p ps=1.3u pd=1.3u
.ends

.subckt switch_pair_b1 S GP GN ISO RZ OUTP OUTN AVDD AVSS
XSP AP GP S AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1178p ps=1.3u pd=0.76u
XSN AN GN S AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1178p ps=1.3u pd=0.76u
XIP OUTP ISO AP AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0p ad=0.1054p ps=0u pd=1.3u
XIN OUTN ISO AN AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0p ad=0.1054p ps=0u pd=1.3u
XRP AVDD RZ AP AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1054p ps=1.3u pd=1.3u
XRN AVDD RZ AN AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1054p ps=1.3u pd=1.3u
.ends

.subckt switch_pair_b0 S GP GN ISO RZ OUTP OUTN AVDD AVSS
XSP AP GP S AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1178p ps=1.3u pd=0.76u
XSN AN GN S AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1178p ps=1.3u pd=0.76u
XIP OUTP ISO AP AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0p ad=0.1054p ps=0u pd=1.3u
XIN OUTN ISO AN AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0p ad=0.1054p ps=0u pd=1.3u
XRP AVDD RZ AP AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1054p ps=1.3u pd=1.3u
XRN AVDD RZ AN AVSS sg13_hv_nmos w=0.31u l=0.45u ng=1 as=0.1054p ad=0.1054p ps=1.3u pd=1.3u
.ends
