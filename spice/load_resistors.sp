* Load resistors
.subckt load_resistors RTOPP RTOPN OUTP OUTN AVSS
* 4 um wide for matching and current density, l for 250 ohm at typical
XRP RTOPP OUTP AVSS rppd w=4u l=3.59u b=0
XRN RTOPN OUTN AVSS rppd w=4u l=3.59u b=0
.ends
