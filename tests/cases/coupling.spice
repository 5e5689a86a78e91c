* coupling test netlist: known S-to-S and S wiring capacitance
.subckt cell_array VBN VCASN AVSS OUTP OUTN
X0 s0 GP0 OUTP AVSS sg13_hv_nmos w=5u l=0.45u
* S-to-S coupling, in mixed case and units
C1 s0 s1 2f
C2 S1 s2 3.5e-15
C3 sb0 s3 1.0fF
C4 s1 s0 0.5f
C5 s5
+ s5 4f
* S nets to other nets
Cw0 AVSS s0 10f
Cw1 AVSS s1 11f
Cw2 AVSS s2 12f
Cw3 AVSS s3 13f
Cw4 AVSS s4 14f
Cw5 AVSS s5 15f
Cw6 AVSS s6 16f
Cw7 AVSS s7 17f
Cw8 AVSS s8 18f
Cw9 AVSS s9 19f
Cw10 AVSS s10 20f
Cw11 AVSS s11 21f
Cw12 AVSS s12 22f
Cw13 AVSS s13 23f
Cw14 AVSS s14 24f
Cw15 AVSS s15 25f
Cw16 AVSS s16 26f
Cw17 AVSS s17 27f
Cw18 AVSS s18 28f
Cw19 AVSS s19 29f
Cw20 AVSS s20 30f
Cw21 AVSS s21 31f
Cw22 AVSS s22 32f
Cw23 AVSS s23 33f
Cw24 AVSS s24 34f
Cw25 AVSS s25 35f
Cw26 AVSS s26 36f
Cw27 AVSS s27 37f
Cw28 AVSS s28 38f
Cw29 AVSS s29 39f
Cw30 AVSS s30 40f
Cw31 AVSS s31 41f
Cb0 sb0 AVSS 1e-15
Cb1 sb1 AVSS 2e-15
Cb2 sb2 AVSS 3e-15
Cb3 sb3 AVSS 4e-15
Cb4 sb4 AVSS 5e-15
Cout OUTP s31 1p
Cvbn VBN VCASN 1p
.ends cell_array
