* the die level flat, as signoff's extraction writes it: nets inside xcore1 as xcore1_n
.subckt die g1 g2 d s ibias vss vdd en
X0 d g1 s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X1 xcore1_c1 vss cap_cmim l=10u w=10u
X2 s g1 d vss sg13_lv_nmos ad=3p pd=7u as=4p ps=12u w=5u l=0.13u pre_layout=0 rfmode=1
X3 d g2 s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X4 xcore2_c1 vss cap_cmim l=10u w=10u
X5 s g2 d vss sg13_lv_nmos ad=3p pd=7u as=4p ps=12u w=5u l=0.13u pre_layout=0 rfmode=1
X6 ibias ibias vss vss sg13_lv_nmos ad=1.75p pd=10.7u as=1.75p ps=10.7u w=5u l=0.13u pre_layout=0 rfmode=1
X7 ibias ibias vss vss sg13_lv_nmos ad=1.75p pd=10.7u as=1.75p ps=10.7u w=5u l=0.13u pre_layout=0 rfmode=1
X8 vdd en xbuf_net1 vdd sg13_lv_pmos ad=0.2p pd=1.5u as=0.3p ps=2.4u w=0.84u l=0.13u pre_layout=0
C0 g1 vss 12.5f
.ends
