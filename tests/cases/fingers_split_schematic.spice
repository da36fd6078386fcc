* schematic of fingers_split_extracted.spice: the input device as four instances of eight fingers, its cascode as one
.subckt core g s d ibias vss
XCin g gate cap_cmim w=57.28u l=57.28u m=1
XM1a mid gate s vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1 rfmode=1
XM1b mid gate s vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1 rfmode=1
XM1c mid gate s vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1 rfmode=1
XM1d mid gate s vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1 rfmode=1
XM2 d casc mid vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1 rfmode=1
XMb ibias ibias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1 rfmode=1
.ends
