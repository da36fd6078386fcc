* two-finger RF device, a one-finger mirror and a dummy, as Magic writes them
.subckt cell d g s ibias vss
X0 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X1 c1 vss cap_cmim l=10u w=10u
X2 s g d vss sg13_lv_nmos ad=3p pd=7u as=4p ps=12u w=5u l=0.13u pre_layout=0 rfmode=1
X3 ibias ibias vss vss sg13_lv_nmos ad=1.75p pd=10.7u as=1.75p ps=10.7u w=5u l=0.13u pre_layout=0 rfmode=1
X4 vss vss vss vss sg13_lv_nmos ad=1.75p pd=10.7u as=0.6n ps=1.9m w=5u l=0.13u pre_layout=0
C0 g vss 12.5f
.ends
