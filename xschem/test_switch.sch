v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test switch} -400 -320 0 0 0.4 0.4 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=on}
C {iopin.sym} -400 -150 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Series switch: 77 ohm on at 1.08 V against about 0.1 pF of detector input, and 7 fF on a when off} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=off}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {Shunt: holds b at vss when off, small so it adds little to b when on} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=on}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=off}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=off}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=on}
C {lab_pin.sym} 620 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}
T {Inverter for the shunt gate: near minimum, it drives one small gate} 540 260 0 0 0.2 0.2 {}
