* schematic of fingers_extracted.spice: one two-finger RF device and a one-finger mirror
.subckt cell d g s ibias vss
XM1 d g s vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 rfmode=1
XC1 c1 vss cap_cmim w=10u l=10u m=1
XMb ibias ibias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1 rfmode=1
.ends
