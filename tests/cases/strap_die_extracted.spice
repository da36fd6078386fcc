* the die level flat, with its straps on in, mid and out
.subckt hasp_lna_die in out vdd vss
X0 mid in vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=1u l=0.13u pre_layout=0
Cw0 in vss 7.0f
Cw1 in mid 0.5f
Cw2 mid vdd 2.0f
Cw3 mid vss 4.25f
Cw4 out vss 1.2f
Cw5 vdd vss 0.1f
.ends
