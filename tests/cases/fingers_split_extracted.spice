* input device as 32 one-finger lines, half written source first, and its cascode, as Magic writes them
.subckt core g s d ibias vss
X0 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X1 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X2 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X3 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X4 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X5 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X6 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X7 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X8 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X9 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X10 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X11 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X12 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X13 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X14 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X15 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X16 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X17 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X18 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X19 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X20 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X21 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X22 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X23 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X24 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X25 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X26 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X27 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X28 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X29 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X30 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X31 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X32 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X33 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X34 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X35 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X36 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X37 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X38 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X39 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X40 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X41 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X42 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X43 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X44 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X45 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X46 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X47 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X48 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X49 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X50 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X51 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X52 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X53 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X54 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X55 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X56 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X57 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X58 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X59 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X60 mid gate s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X61 d casc mid vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0 rfmode=1
X62 s gate mid vss sg13_lv_nmos ad=2p pd=11u as=1p ps=6u w=5u l=0.13u pre_layout=0 rfmode=1
X63 mid casc d vss sg13_lv_nmos ad=4p pd=9u as=3p ps=8u w=5u l=0.13u pre_layout=0 rfmode=1
X64 ibias ibias vss vss sg13_lv_nmos ad=1.75p pd=10.7u as=1.75p ps=10.7u w=5u l=0.13u pre_layout=0 rfmode=1
X65 g gate cap_cmim l=57.28u w=57.28u
X66 vss vss vss vss sg13_lv_nmos ad=1.75p pd=10.7u as=0 ps=0 w=5u l=0.13u pre_layout=0
C0 gate mid 4.7f
.ends core
