* amp alone, extracted with resistance: a and y in pieces
.subckt amp a y vdd vss
X0 y a vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=1u l=0.13u pre_layout=0
Rw0 a a__label0xn1 2.5
Cw0 a vss 3.0f
Cw1 a__label0xn1 vss 1.5f
Cw2 a a__label0xn1 9.9f
Cw3 a y__label1xn2 0.5f
Cw4 y vdd 2.0e-15
.ends
