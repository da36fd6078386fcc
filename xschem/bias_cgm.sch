v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias generator} -400 -720 0 0 0.5 0.5 {}
T {Beta multiplier} -100 -520 0 0 0.4 0.4 {}
T {Output legs and bias good} 500 -520 0 0 0.4 0.4 {}
T {Start-up} 1400 -520 0 0 0.4 0.4 {}
T {Power-down} 2000 -520 0 0 0.4 0.4 {}
T {Rcompare and the rppd unit} -100 560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=idet}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=bias_ok}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mp_diode l=2u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=pgate}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {5 fingers of 10u/2u at 10 uA each.
L of 2u settles pgate within 1 us at slow_hot} -100 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mp_mirror l=2u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=ngate}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
T {Same as Mp_diode, feeds Mn_diode} 200 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mn_degen l=4u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=degen}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
T {16 fingers of 10u/4u, four times Mn_diode} -100 160 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rdegen1 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=degen}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=Rdegen2 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=l89 lab=degen}
C {lab_pin.sym} 100 330 0 0 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=Rdegen3 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l91 lab=degen}
C {lab_pin.sym} 200 330 0 0 {name=l92 lab=vss}
T {Rdegen, three rppd units in parallel, about 1.92 kohm,
sets Iref near 50 uA at typ} -100 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Mn_diode l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l15 lab=ngate}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=ngate}
C {lab_pin.sym} 320 130 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l18 lab=vss}
T {4 fingers of 10u/4u. Long L lowers Vth
for headroom at 1.08 V and -40 C} 200 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=Mp_ibias l=2u w=190u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l20 lab=pgate}
C {lab_pin.sym} 620 -270 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 620 -300 0 0 {name=l22 lab=vdd}
T {19 fingers, 3.8 x Iref = 190 uA into Mb, 6 mA in M1.
Set the ratio by ng alone, with w = ng x 10u} 500 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=Mp_idet l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l24 lab=pgate}
C {lab_pin.sym} 920 -270 0 0 {name=l25 lab=idet}
C {lab_pin.sym} 920 -300 0 0 {name=l26 lab=vdd}
T {2 fingers, 20 uA into the detector} 800 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=Mp_sense l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l28 lab=pgate}
C {lab_pin.sym} 1220 -270 0 0 {name=l29 lab=sense}
C {lab_pin.sym} 1220 -300 0 0 {name=l30 lab=vdd}
T {1 finger, 10 uA copy for bias_ok.
A PMOS leg, so the kick cannot fake it} 1100 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mn_sense l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l31 lab=sense}
C {lab_pin.sym} 880 100 0 0 {name=l32 lab=sense}
C {lab_pin.sym} 920 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l34 lab=vss}
T {One 10u/4u finger, diode for the copy} 800 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Mn_compare l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l35 lab=compare}
C {lab_pin.sym} 1180 100 0 0 {name=l36 lab=sense}
C {lab_pin.sym} 1220 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l38 lab=vss}
T {2 fingers, 20 uA at nominal Iref,
twice the current that Rcompare trips at} 1100 160 0 0 0.2 0.2 {}


C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 100 0 0 {name=xinv_ok VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 100 0 0 {name=l41 lab=compare}
C {lab_pin.sym} 1540 100 0 0 {name=l42 lab=bias_ok}
T {Kit inverter drives bias_ok} 1440 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=Mp_start_sense l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l44 lab=pgate}
C {lab_pin.sym} 1520 -270 0 0 {name=l45 lab=start}
C {lab_pin.sym} 1520 -300 0 0 {name=l46 lab=vdd}
T {1 finger, 10 uA copy. Beats Mn_start_pull
once the loop carries a few uA} 1400 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=Mp_kick l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l48 lab=start}
C {lab_pin.sym} 1820 -270 0 0 {name=l49 lab=ngate}
C {lab_pin.sym} 1820 -300 0 0 {name=l50 lab=vdd}
T {1u/0.5u, tens of uA into ngate
while start is low} 1700 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=Mn_start_enable l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l85 lab=start}
C {lab_pin.sym} 1480 250 0 0 {name=l86 lab=en}
C {lab_pin.sym} 1520 280 0 0 {name=l87 lab=pull}
C {lab_pin.sym} 1520 250 0 0 {name=l88 lab=vss}
T {Small, so the en edge does not
couple start above vdd} 1560 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Mn_start_pull l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l51 lab=pull}
C {lab_pin.sym} 1480 400 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1520 430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l54 lab=vss}
T {0.15u/20u, about 1 uA, the only
standing current of the start-up} 1400 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=Mp_off_pgate l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l56 lab=en}
C {lab_pin.sym} 2120 -270 0 0 {name=l57 lab=pgate}
C {lab_pin.sym} 2120 -300 0 0 {name=l58 lab=vdd}
T {2u/0.13u lifts pgate within the 31 ns pulse} 2000 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=Mp_off_start l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=l60 lab=en}
C {lab_pin.sym} 2420 -270 0 0 {name=l61 lab=start}
C {lab_pin.sym} 2420 -300 0 0 {name=l62 lab=vdd}
T {Small, holds start high so the kick stays off} 2300 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=Mn_off_ngate l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l63 lab=ngate}
C {lab_pin.sym} 1780 400 0 0 {name=l64 lab=en_b}
C {lab_pin.sym} 1820 430 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l66 lab=vss}
T {Short L keeps its leakage
at nA at ff, 125 C} 1700 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=Mn_off_ibias l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l67 lab=ibias}
C {lab_pin.sym} 2080 400 0 0 {name=l68 lab=en_b}
C {lab_pin.sym} 2120 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l70 lab=vss}
T {2u/0.13u pulls the core's
mirror gate to vss} 2000 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=Mn_off_sense l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l71 lab=sense}
C {lab_pin.sym} 2380 400 0 0 {name=l72 lab=en_b}
C {lab_pin.sym} 2420 430 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l74 lab=vss}
T {1u/0.13u drops bias_ok at once} 2300 460 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 100 0 0 {name=xinv_en VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 100 0 0 {name=l75 lab=en}
C {lab_pin.sym} 2140 100 0 0 {name=l76 lab=en_b}
T {Kit inverter makes en_b} 2040 130 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=Rcompare1 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 0 730 0 0 {name=l94 lab=rcompare1}
C {sg13g2_pr/rppd.sym} 100 700 0 0 {name=Rcompare2 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 670 0 0 {name=l95 lab=rcompare1}
C {lab_pin.sym} 100 730 0 0 {name=l96 lab=rcompare2}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=Rcompare3 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=l97 lab=rcompare2}
C {lab_pin.sym} 200 730 0 0 {name=l98 lab=rcompare3}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=Rcompare4 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 670 0 0 {name=l99 lab=rcompare3}
C {lab_pin.sym} 300 730 0 0 {name=l100 lab=rcompare4}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=Rcompare5 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 0 {name=l101 lab=rcompare4}
C {lab_pin.sym} 400 730 0 0 {name=l102 lab=rcompare5}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=Rcompare6 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 670 0 0 {name=l103 lab=rcompare5}
C {lab_pin.sym} 500 730 0 0 {name=l104 lab=rcompare6}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=Rcompare7 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 670 0 0 {name=l105 lab=rcompare6}
C {lab_pin.sym} 600 730 0 0 {name=l106 lab=rcompare7}
C {sg13g2_pr/rppd.sym} 700 700 0 0 {name=Rcompare8 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 670 0 0 {name=l107 lab=rcompare7}
C {lab_pin.sym} 700 730 0 0 {name=l108 lab=rcompare8}
C {sg13g2_pr/rppd.sym} 800 700 0 0 {name=Rcompare9 w=0.5e-6 l=11.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 670 0 0 {name=l109 lab=rcompare8}
C {lab_pin.sym} 800 730 0 0 {name=l110 lab=compare}
T {Rcompare, nine rppd units in series from vdd to compare, about 52 kohm,
so bias_ok trips near Iref = 25 uA at typ, half of nominal} -100 770 0 0 0.2 0.2 {}
T {Every rppd is one unit, 0.5 um by 11.08 um (5.77 kohm at typ). The width is Rcompare's own, and the
length makes Rdegen three units in parallel and Rcompare nine in series, each within 0.5% of its
former value at the four corners. One unit size lets the layout draw both in one row, common-centroid,
with dummy units at its ends} -100 820 0 0 0.2 0.2 {}
