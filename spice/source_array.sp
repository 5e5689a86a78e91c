* Source array
.subckt source_array VBN VCASN AVSS D31 D30 D29 D28 D27 D26 D25 D24 D23 D22 D21 D20 D19 D18 D17 D16
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0

* Every part is one wide finger, so that the drawn array extracts to one
* device a part. A 7.92 um by 9 um source gives 8 uA at 0.47 V overdrive (tt)
* and 71 um2 of gate, and its 7.92 um by 1 um cascode sits near weak inversion.
* The 4, 2 and 1 uA sources are wider than their share of a part, because a
* narrow finger carries less current a micrometre (sizing/tables/width_hv_nmos_tt.csv).
* The layout keeps a ring of grounded dummies, which the schematic leaves out.

* unit 31, four parts of 8 uA
xsrc31a mid31a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas31a D31 VCASN mid31a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc31b mid31b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas31b D31 VCASN mid31b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc31c mid31c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas31c D31 VCASN mid31c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc31d mid31d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas31d D31 VCASN mid31d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 30, four parts of 8 uA
xsrc30a mid30a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas30a D30 VCASN mid30a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc30b mid30b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas30b D30 VCASN mid30b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc30c mid30c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas30c D30 VCASN mid30c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc30d mid30d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas30d D30 VCASN mid30d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 29, four parts of 8 uA
xsrc29a mid29a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas29a D29 VCASN mid29a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc29b mid29b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas29b D29 VCASN mid29b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc29c mid29c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas29c D29 VCASN mid29c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc29d mid29d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas29d D29 VCASN mid29d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 28, four parts of 8 uA
xsrc28a mid28a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas28a D28 VCASN mid28a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc28b mid28b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas28b D28 VCASN mid28b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc28c mid28c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas28c D28 VCASN mid28c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc28d mid28d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas28d D28 VCASN mid28d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 27, four parts of 8 uA
xsrc27a mid27a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas27a D27 VCASN mid27a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc27b mid27b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas27b D27 VCASN mid27b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc27c mid27c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas27c D27 VCASN mid27c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc27d mid27d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas27d D27 VCASN mid27d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 26, four parts of 8 uA
xsrc26a mid26a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas26a D26 VCASN mid26a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc26b mid26b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas26b D26 VCASN mid26b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc26c mid26c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas26c D26 VCASN mid26c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc26d mid26d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas26d D26 VCASN mid26d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 25, four parts of 8 uA
xsrc25a mid25a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas25a D25 VCASN mid25a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc25b mid25b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas25b D25 VCASN mid25b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc25c mid25c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas25c D25 VCASN mid25c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc25d mid25d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas25d D25 VCASN mid25d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 24, four parts of 8 uA
xsrc24a mid24a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas24a D24 VCASN mid24a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc24b mid24b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas24b D24 VCASN mid24b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc24c mid24c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas24c D24 VCASN mid24c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc24d mid24d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas24d D24 VCASN mid24d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 23, four parts of 8 uA
xsrc23a mid23a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas23a D23 VCASN mid23a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc23b mid23b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas23b D23 VCASN mid23b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc23c mid23c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas23c D23 VCASN mid23c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc23d mid23d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas23d D23 VCASN mid23d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 22, four parts of 8 uA
xsrc22a mid22a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas22a D22 VCASN mid22a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc22b mid22b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas22b D22 VCASN mid22b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc22c mid22c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas22c D22 VCASN mid22c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc22d mid22d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas22d D22 VCASN mid22d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 21, four parts of 8 uA
xsrc21a mid21a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas21a D21 VCASN mid21a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc21b mid21b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas21b D21 VCASN mid21b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc21c mid21c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas21c D21 VCASN mid21c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc21d mid21d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas21d D21 VCASN mid21d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 20, four parts of 8 uA
xsrc20a mid20a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas20a D20 VCASN mid20a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc20b mid20b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas20b D20 VCASN mid20b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc20c mid20c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas20c D20 VCASN mid20c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc20d mid20d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas20d D20 VCASN mid20d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 19, four parts of 8 uA
xsrc19a mid19a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas19a D19 VCASN mid19a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc19b mid19b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas19b D19 VCASN mid19b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc19c mid19c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas19c D19 VCASN mid19c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc19d mid19d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas19d D19 VCASN mid19d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 18, four parts of 8 uA
xsrc18a mid18a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas18a D18 VCASN mid18a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc18b mid18b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas18b D18 VCASN mid18b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc18c mid18c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas18c D18 VCASN mid18c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc18d mid18d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas18d D18 VCASN mid18d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 17, four parts of 8 uA
xsrc17a mid17a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas17a D17 VCASN mid17a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc17b mid17b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas17b D17 VCASN mid17b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc17c mid17c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas17c D17 VCASN mid17c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc17d mid17d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas17d D17 VCASN mid17d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 16, four parts of 8 uA
xsrc16a mid16a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas16a D16 VCASN mid16a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc16b mid16b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas16b D16 VCASN mid16b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc16c mid16c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas16c D16 VCASN mid16c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc16d mid16d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas16d D16 VCASN mid16d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 15, four parts of 8 uA
xsrc15a mid15a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas15a D15 VCASN mid15a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc15b mid15b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas15b D15 VCASN mid15b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc15c mid15c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas15c D15 VCASN mid15c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc15d mid15d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas15d D15 VCASN mid15d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 14, four parts of 8 uA
xsrc14a mid14a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas14a D14 VCASN mid14a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc14b mid14b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas14b D14 VCASN mid14b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc14c mid14c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas14c D14 VCASN mid14c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc14d mid14d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas14d D14 VCASN mid14d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 13, four parts of 8 uA
xsrc13a mid13a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas13a D13 VCASN mid13a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc13b mid13b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas13b D13 VCASN mid13b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc13c mid13c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas13c D13 VCASN mid13c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc13d mid13d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas13d D13 VCASN mid13d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 12, four parts of 8 uA
xsrc12a mid12a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas12a D12 VCASN mid12a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc12b mid12b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas12b D12 VCASN mid12b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc12c mid12c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas12c D12 VCASN mid12c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc12d mid12d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas12d D12 VCASN mid12d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 11, four parts of 8 uA
xsrc11a mid11a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas11a D11 VCASN mid11a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc11b mid11b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas11b D11 VCASN mid11b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc11c mid11c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas11c D11 VCASN mid11c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc11d mid11d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas11d D11 VCASN mid11d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 10, four parts of 8 uA
xsrc10a mid10a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas10a D10 VCASN mid10a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc10b mid10b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas10b D10 VCASN mid10b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc10c mid10c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas10c D10 VCASN mid10c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc10d mid10d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas10d D10 VCASN mid10d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 9, four parts of 8 uA
xsrc9a mid9a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas9a D9 VCASN mid9a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc9b mid9b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas9b D9 VCASN mid9b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc9c mid9c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas9c D9 VCASN mid9c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc9d mid9d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas9d D9 VCASN mid9d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 8, four parts of 8 uA
xsrc8a mid8a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas8a D8 VCASN mid8a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc8b mid8b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas8b D8 VCASN mid8b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc8c mid8c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas8c D8 VCASN mid8c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc8d mid8d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas8d D8 VCASN mid8d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 7, four parts of 8 uA
xsrc7a mid7a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas7a D7 VCASN mid7a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc7b mid7b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas7b D7 VCASN mid7b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc7c mid7c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas7c D7 VCASN mid7c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc7d mid7d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas7d D7 VCASN mid7d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 6, four parts of 8 uA
xsrc6a mid6a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas6a D6 VCASN mid6a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc6b mid6b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas6b D6 VCASN mid6b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc6c mid6c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas6c D6 VCASN mid6c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc6d mid6d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas6d D6 VCASN mid6d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 5, four parts of 8 uA
xsrc5a mid5a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas5a D5 VCASN mid5a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc5b mid5b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas5b D5 VCASN mid5b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc5c mid5c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas5c D5 VCASN mid5c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc5d mid5d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas5d D5 VCASN mid5d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 4, four parts of 8 uA
xsrc4a mid4a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas4a D4 VCASN mid4a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc4b mid4b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas4b D4 VCASN mid4b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc4c mid4c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas4c D4 VCASN mid4c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc4d mid4d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas4d D4 VCASN mid4d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 3, four parts of 8 uA
xsrc3a mid3a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas3a D3 VCASN mid3a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc3b mid3b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas3b D3 VCASN mid3b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc3c mid3c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas3c D3 VCASN mid3c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc3d mid3d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas3d D3 VCASN mid3d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 2, four parts of 8 uA
xsrc2a mid2a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas2a D2 VCASN mid2a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc2b mid2b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas2b D2 VCASN mid2b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc2c mid2c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas2c D2 VCASN mid2c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc2d mid2d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas2d D2 VCASN mid2d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 1, four parts of 8 uA
xsrc1a mid1a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas1a D1 VCASN mid1a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc1b mid1b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas1b D1 VCASN mid1b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc1c mid1c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas1c D1 VCASN mid1c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc1d mid1d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas1d D1 VCASN mid1d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* unit 0, four parts of 8 uA
xsrc0a mid0a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas0a D0 VCASN mid0a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc0b mid0b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas0b D0 VCASN mid0b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc0c mid0c VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas0c D0 VCASN mid0c AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrc0d mid0d VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcas0d D0 VCASN mid0d AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* binary 16 uA, two parts
xsrcb4a midb4a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcasb4a DB4 VCASN midb4a AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xsrcb4b midb4b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcasb4b DB4 VCASN midb4b AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* binary 8 uA, one part
xsrcb3 midb3 VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u
xcasb3 DB3 VCASN midb3 AVSS sg13_hv_nmos w=7.92u l=1u ng=1 as=2.693p ad=2.693p ps=16.52u pd=16.52u

* binary 4 uA, half a part is 3.96 um
xsrcb2 midb2 VBN AVSS AVSS sg13_hv_nmos w=4.07u l=9u ng=1 as=1.384p ad=1.384p ps=8.82u pd=8.82u
xcasb2 DB2 VCASN midb2 AVSS sg13_hv_nmos w=4.07u l=1u ng=1 as=1.384p ad=1.384p ps=8.82u pd=8.82u

* binary 2 uA, a quarter part is 1.98 um
xsrcb1 midb1 VBN AVSS AVSS sg13_hv_nmos w=2.11u l=9u ng=1 as=0.7174p ad=0.7174p ps=4.9u pd=4.9u
xcasb1 DB1 VCASN midb1 AVSS sg13_hv_nmos w=2.11u l=1u ng=1 as=0.7174p ad=0.7174p ps=4.9u pd=4.9u

* binary 1 uA, an eighth part is 0.99 um; 9.9 um2 gives sigma(I)/I near 1.1%
xsrcb0 midb0 VBN AVSS AVSS sg13_hv_nmos w=1.11u l=9u ng=1 as=0.3774p ad=0.3774p ps=2.9u pd=2.9u
xcasb0 DB0 VCASN midb0 AVSS sg13_hv_nmos w=1.11u l=1u ng=1 as=0.3774p ad=0.3774p ps=2.9u pd=2.9u

.ends
