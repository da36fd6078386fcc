v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core} -160 -260 0 0 0.5 0.5 {}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=g}
C {iopin.sym} -160 -180 0 0 {name=p2 lab=s}
C {iopin.sym} -160 -160 0 0 {name=p3 lab=d}
C {iopin.sym} -160 -140 0 0 {name=p4 lab=out}
C {iopin.sym} -160 -120 0 0 {name=p5 lab=ibias}
C {iopin.sym} -160 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -160 -80 0 0 {name=p7 lab=vss}
C {iopin.sym} -160 -60 0 0 {name=p8 lab=gain_hi}
C {iopin.sym} -160 -40 0 0 {name=p9 lab=gain_lo}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cin1 model=cap_cmim w=57.28u l=57.28u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=g}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=Cin2 model=cap_cmim w=57.28u l=57.28u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l43 lab=g}
C {lab_pin.sym} 0 -120 0 0 {name=l44 lab=gate}
T {DC block, 2 x 4.9 pF, -6.8j ohm at 2.4 GHz taken up by Lg. Two units, because one MIM may not pass 5625 um2. Top plate on g, so the bottom plates' substrate capacitance, about 80 fF, loads the gate, where Cext and Lg take it into the match} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cext model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=s}
T {About 0.35 pF, re-centred with Lg and Ls on the extracted core at the four corners (make recentre), below the FRSNIM pick of 0.5 pF because the extracted gate carries about 0.1 pF more. Top plate on gate, so the bottom plate's substrate capacitance lands on s, across Ls, and not on the gate} 180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rcasc w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=casc}
T {5 kohm, isolates the cascode gate from supply noise} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Ccasc model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=casc}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=vss}
T {2 pF, holds the cascode gate at RF. Bottom plate on vss, where its substrate capacitance is shorted} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 0 0 0 {name=Mb l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {One finger of M1, mirror ratio 1:32 to the eight instances together} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rb w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 1400 30 0 0 {name=l22 lab=gate}
T {10 kohm gate feed, its noise about 0.1 dB} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cb model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 1600 30 0 0 {name=l24 lab=vss}
T {2 pF, grounds the mirror's noise ahead of Rb. Bottom plate on vss, where its substrate capacitance is shorted} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Ctap1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=d}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=out}
T {Tap top, 0.73 pF, with Ld of 6 nH sets the drain load. Top plate on d, so the bottom plate's substrate capacitance adds to Ctap2 and not to the drain tank} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=Ctap2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l27 lab=out}
C {lab_pin.sym} 200 330 0 0 {name=l28 lab=tap}
T {Tap bottom, 0.94 pF with the pad, ratio near 0.44. Bottom plate on tap, which Rtap holds 10 ohm from vss, so its substrate capacitance is nearly shorted} 180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=Rtap w=20u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l41 lab=tap}
C {lab_pin.sym} 200 530 0 0 {name=l42 lab=vss}
T {10 ohm, damps the output loop that the shared paddle closes, so mu stays above 1 near 4 GHz} 180 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=Rout w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l29 lab=out}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=vss}
T {2 kohm, holds out at 0 V DC, 40 times the load} 380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=Cdec1 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 600 330 0 0 {name=l46 lab=dec}
C {sg13g2_pr/cap_cmim.sym} 600 450 0 0 {name=Cdec2 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 420 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 600 480 0 0 {name=l48 lab=dec}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=Cdec3 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 600 630 0 0 {name=l50 lab=dec}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=Cdec4 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 600 780 0 0 {name=l52 lab=dec}
T {20 pF as 4 x 5 pF, closes the drain tank on chip. Bottom plates on dec, which Rdec holds 10 ohm from vss, so their substrate capacitance is nearly shorted and vdd carries none of it} 580 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rdec w=20u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l33 lab=dec}
C {lab_pin.sym} 800 330 0 0 {name=l34 lab=vss}
T {10 ohm, damps Cdec against the 1 nH supply bond} 780 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1000 0 0 {name=M1a l=0.13u w=20u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l60 lab=mid}
C {lab_pin.sym} -20 1000 0 0 {name=l61 lab=gate}
C {lab_pin.sym} 20 1030 0 0 {name=l62 lab=s}
C {lab_pin.sym} 20 1000 0 0 {name=l63 lab=vss}
T {M1, 32 x 5 um (FRSNIM pick at 6 mA), as eight instances of 4 fingers. The kit's RF card adds rgo, 40 ohm, at the gate of every instance, so eight in parallel put 5 ohm there where one 32-finger device puts 41.5 ohm} -20 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 1000 0 0 {name=M1b l=0.13u w=20u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l64 lab=mid}
C {lab_pin.sym} 180 1000 0 0 {name=l65 lab=gate}
C {lab_pin.sym} 220 1030 0 0 {name=l66 lab=s}
C {lab_pin.sym} 220 1000 0 0 {name=l67 lab=vss}
T {Second of eight, separate so that it takes its own rgo and its own mismatch draw (m copies share one)} 180 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 1000 0 0 {name=M1c l=0.13u w=20u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l68 lab=mid}
C {lab_pin.sym} 380 1000 0 0 {name=l69 lab=gate}
C {lab_pin.sym} 420 1030 0 0 {name=l70 lab=s}
C {lab_pin.sym} 420 1000 0 0 {name=l71 lab=vss}
T {Third of eight, same reason} 380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 1000 0 0 {name=M1d l=0.13u w=20u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l72 lab=mid}
C {lab_pin.sym} 580 1000 0 0 {name=l73 lab=gate}
C {lab_pin.sym} 620 1030 0 0 {name=l74 lab=s}
C {lab_pin.sym} 620 1000 0 0 {name=l75 lab=vss}
T {Fourth of eight, same reason} 580 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 1000 0 0 {name=M1e l=0.13u w=20u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l76 lab=mid}
C {lab_pin.sym} 780 1000 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 820 1030 0 0 {name=l78 lab=s}
C {lab_pin.sym} 820 1000 0 0 {name=l79 lab=vss}
T {Fifth of eight, same reason} 780 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1000 0 0 {name=M1f l=0.13u w=20u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l80 lab=mid}
C {lab_pin.sym} 980 1000 0 0 {name=l81 lab=gate}
C {lab_pin.sym} 1020 1030 0 0 {name=l82 lab=s}
C {lab_pin.sym} 1020 1000 0 0 {name=l83 lab=vss}
T {Sixth of eight, same reason} 980 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 1000 0 0 {name=M1g l=0.13u w=20u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l84 lab=mid}
C {lab_pin.sym} 1180 1000 0 0 {name=l85 lab=gate}
C {lab_pin.sym} 1220 1030 0 0 {name=l86 lab=s}
C {lab_pin.sym} 1220 1000 0 0 {name=l87 lab=vss}
T {Seventh of eight, same reason} 1180 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 1000 0 0 {name=M1h l=0.13u w=20u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l88 lab=mid}
C {lab_pin.sym} 1380 1000 0 0 {name=l89 lab=gate}
C {lab_pin.sym} 1420 1030 0 0 {name=l90 lab=s}
C {lab_pin.sym} 1420 1000 0 0 {name=l91 lab=vss}
T {Eighth of eight, same reason} 1380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1300 0 0 {name=M2aa l=0.13u w=10u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l200 lab=d}
C {lab_pin.sym} -20 1300 0 0 {name=l201 lab=casc}
C {lab_pin.sym} 20 1330 0 0 {name=l202 lab=mid}
C {lab_pin.sym} 20 1300 0 0 {name=l203 lab=vss}
T {M2a, always on into the tank, a quarter of the cascode: four instances of 2 x 5 um, so its gate sees 10 ohm of rgo, whose noise reaches the tank in low gain. Sets the low-gain step with M2b} -20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 1300 0 0 {name=M2ab l=0.13u w=10u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l204 lab=d}
C {lab_pin.sym} 180 1300 0 0 {name=l205 lab=casc}
C {lab_pin.sym} 220 1330 0 0 {name=l206 lab=mid}
C {lab_pin.sym} 220 1300 0 0 {name=l207 lab=vss}
T {Second of four, separate for its own rgo and mismatch draw} 180 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 1300 0 0 {name=M2ac l=0.13u w=10u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l208 lab=d}
C {lab_pin.sym} 380 1300 0 0 {name=l209 lab=casc}
C {lab_pin.sym} 420 1330 0 0 {name=l210 lab=mid}
C {lab_pin.sym} 420 1300 0 0 {name=l211 lab=vss}
T {Same reason} 380 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 1300 0 0 {name=M2ad l=0.13u w=10u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l212 lab=d}
C {lab_pin.sym} 580 1300 0 0 {name=l213 lab=casc}
C {lab_pin.sym} 620 1330 0 0 {name=l214 lab=mid}
C {lab_pin.sym} 620 1300 0 0 {name=l215 lab=vss}
T {Same reason} 580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M2ba l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l216 lab=d}
C {lab_pin.sym} -20 1600 0 0 {name=l217 lab=casc_hi}
C {lab_pin.sym} 20 1630 0 0 {name=l218 lab=mid}
C {lab_pin.sym} 20 1600 0 0 {name=l219 lab=vss}
T {M2b, on in high gain into the tank, three instances of 8 x 5 um, three times M2a for a step near 12 dB. Plain card (no rfmode), because an RF-card device held off with its gate below its source stalls the whole-circuit transients} -20 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=M2bb l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l220 lab=d}
C {lab_pin.sym} 180 1600 0 0 {name=l221 lab=casc_hi}
C {lab_pin.sym} 220 1630 0 0 {name=l222 lab=mid}
C {lab_pin.sym} 220 1600 0 0 {name=l223 lab=vss}
T {Same card and reason} 180 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=M2bc l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l224 lab=d}
C {lab_pin.sym} 380 1600 0 0 {name=l225 lab=casc_hi}
C {lab_pin.sym} 420 1630 0 0 {name=l226 lab=mid}
C {lab_pin.sym} 420 1600 0 0 {name=l227 lab=vss}
T {Same card and reason} 380 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=M2ca l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l228 lab=steer}
C {lab_pin.sym} -20 1900 0 0 {name=l229 lab=casc_lo}
C {lab_pin.sym} 20 1930 0 0 {name=l230 lab=mid}
C {lab_pin.sym} 20 1900 0 0 {name=l231 lab=vss}
T {M2c, on in low gain into its own supply node, as wide as M2b so the on-width at mid, M1's load and the match stay the same in both gains. Six instances of 4 x 5 um spread beside M2a. Plain card, off in high gain} -20 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=M2cb l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 0 {name=l232 lab=steer}
C {lab_pin.sym} 180 1900 0 0 {name=l233 lab=casc_lo}
C {lab_pin.sym} 220 1930 0 0 {name=l234 lab=mid}
C {lab_pin.sym} 220 1900 0 0 {name=l235 lab=vss}
T {Same card and reason} 180 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=M2cc l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l236 lab=steer}
C {lab_pin.sym} 380 1900 0 0 {name=l237 lab=casc_lo}
C {lab_pin.sym} 420 1930 0 0 {name=l238 lab=mid}
C {lab_pin.sym} 420 1900 0 0 {name=l239 lab=vss}
T {Same card and reason} 380 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=M2cd l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l240 lab=steer}
C {lab_pin.sym} 580 1900 0 0 {name=l241 lab=casc_lo}
C {lab_pin.sym} 620 1930 0 0 {name=l242 lab=mid}
C {lab_pin.sym} 620 1900 0 0 {name=l243 lab=vss}
T {Same card and reason} 580 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=M2ce l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 0 {name=l244 lab=steer}
C {lab_pin.sym} 780 1900 0 0 {name=l245 lab=casc_lo}
C {lab_pin.sym} 820 1930 0 0 {name=l246 lab=mid}
C {lab_pin.sym} 820 1900 0 0 {name=l247 lab=vss}
T {Same card and reason} 780 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1900 0 0 {name=M2cf l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 0 {name=l248 lab=steer}
C {lab_pin.sym} 980 1900 0 0 {name=l249 lab=casc_lo}
C {lab_pin.sym} 1020 1930 0 0 {name=l250 lab=mid}
C {lab_pin.sym} 1020 1900 0 0 {name=l251 lab=vss}
T {Same card and reason} 980 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=Rhi w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l252 lab=gain_hi}
C {lab_pin.sym} 0 2230 0 0 {name=l253 lab=casc_hi}
T {5 kohm from the gate drive, as Rcasc, with Chi filters the buffer's supply noise} -20 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2200 0 0 {name=Chi model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2170 0 0 {name=l254 lab=casc_hi}
C {lab_pin.sym} 200 2230 0 0 {name=l255 lab=vss}
T {2 pF, holds M2b's gate at RF, like Ccasc} 180 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2200 0 0 {name=Rlo w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2170 0 0 {name=l256 lab=gain_lo}
C {lab_pin.sym} 400 2230 0 0 {name=l257 lab=casc_lo}
T {5 kohm from the gate drive, same reason} 380 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=Clo model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l258 lab=casc_lo}
C {lab_pin.sym} 600 2230 0 0 {name=l259 lab=vss}
T {2 pF, holds M2c's gate at RF} 580 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2200 0 0 {name=Rsteer w=10u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2170 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 800 2230 0 0 {name=l261 lab=steer}
T {20 ohm, drops 90 mV at 4.5 mA, what the 15.7 ohm of Ld drops with the whole 6 mA in receive, so M2c sits at the drain voltage M2b has in receive} 780 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2200 0 0 {name=Csteer model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2170 0 0 {name=l262 lab=steer}
C {lab_pin.sym} 1000 2230 0 0 {name=l263 lab=vss}
T {5 pF beside M2c, so the steered RF current closes on chip and not through the supply bond, the paddle and Ld} 980 2250 0 0 0.2 0.2 {}
