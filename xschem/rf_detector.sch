v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF power detector} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=rf}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=det_p}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=det_n}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=idet}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -190 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {Detector pair and replica, four equal devices for one common-centroid quad} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=det_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.3u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=det_p}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.3u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=det_n}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.3u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=det_n}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {W/L of 267 keeps 10 uA a device in weak inversion (gm/Id at 94% of its subthreshold peak), so the shift moves 2% for 25% more tail current. 24 um2 of gate for matching} 0 60 0 0 0.2 0.2 {}
T {Tails and the idet diode, equal, 1:1 from idet} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=det_p}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=idet}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=foot_p}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=det_n}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=idet}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=foot_n}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=idet}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=idet}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=foot_ref}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}
T {L of 1 um for matching and output resistance. W of 4 um puts the knee near 0.2 V, below the 0.3 V a tail sees at 1.08 V on ss} 0 360 0 0 0.2 0.2 {}
T {Enable, one equal foot switch a leg} 0 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l29 lab=foot_p}
C {lab_pin.sym} -20 550 0 0 {name=l30 lab=en}
C {lab_pin.sym} 20 580 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 0 {name=l33 lab=foot_n}
C {lab_pin.sym} 280 550 0 0 {name=l34 lab=en}
C {lab_pin.sym} 320 580 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 320 550 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 0 {name=l37 lab=foot_ref}
C {lab_pin.sym} 580 550 0 0 {name=l38 lab=en}
C {lab_pin.sym} 620 580 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 550 0 0 {name=l40 lab=vss}
T {Foot switches: 3 to 4 mV at 20 uA, equal so the three legs keep one source voltage, open when en is low} -40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 0 {name=l41 lab=divider}
C {lab_pin.sym} 880 550 0 0 {name=l42 lab=en}
C {lab_pin.sym} 920 580 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 550 0 0 {name=l44 lab=vss}
T {Divider foot: a few mV at 10 uA against 66 kohm, open when en is low} 860 610 0 0 0.2 0.2 {}
T {Gate bias and RF input} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R1 w=0.5e-6 l=104e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=vb}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R2 w=0.5e-6 l=127e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l51 lab=vb}
C {lab_pin.sym} 300 930 0 0 {name=l52 lab=divider}
T {Divider of 54 and 66 kohm: vb at 0.55 vdd (0.59 V at 1.08 V) on 10 uA} -40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R3 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l53 lab=vb}
C {lab_pin.sym} 600 930 0 0 {name=l54 lab=gate}
T {Gate feed of 20 kohm: 30 times the gate's reactance at 2.4 GHz, and 40 ns with the DC block} 560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l55 lab=gate}
C {lab_pin.sym} 900 930 0 0 {name=l56 lab=rf}
T {DC block of 2 pF, 20 times the gate, so a 10% cap corner moves the tone at the gate by 0.5%} 860 1020 0 0 0.2 0.2 {}
T {Top plate on gate, so the bottom plate's substrate capacitance loads the driven rf side and not the gate} 860 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l57 lab=vb}
C {lab_pin.sym} 1200 930 0 0 {name=l58 lab=vss}
T {vb decoupler of 2 pF: 33 ohm at 2.4 GHz against the pair} 1160 960 0 0 0.2 0.2 {}
T {Top plate on vb, so the bottom plate's substrate capacitance lies across vss and loads nothing} 1160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l59 lab=det_p}
C {lab_pin.sym} 1500 930 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l61 lab=det_n}
C {lab_pin.sym} 1800 930 0 0 {name=l62 lab=vss}
T {Source and output filters of 1 pF each: 66 ohm at 2.4 GHz holds the sources, and the 1.4 kohm the sources present settles them with the pin and probe in about 6 ns} 1460 1020 0 0 0.2 0.2 {}
T {Top plates on det_p and det_n, so the bottom plates' substrate capacitance lies across vss and loads nothing} 1460 1080 0 0 0.2 0.2 {}
