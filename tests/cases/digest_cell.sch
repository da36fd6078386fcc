v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Any size, the digest only needs a device line} 30 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Any size, the digest test changes this width} 240 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=a}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
