* hasp-lna in its package

.include spice/coil.spice
.include spice/hasp_lna_die.spice
.include spice/hasp_lna.spice

* Pins on the board side, pads on the chip side
.subckt hasp_lna_pkg rf_in rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd vss

* Die
xdie pad_rf_in pad_rf_out pad_det_p pad_det_n pad_en pad_det_en pad_tsw_en pad_gs_en pad_bias_ok
+ pad_vdd vss_die pad_vss_src hasp_lna

* Pad order around the die, one side at a time from the corner before it:
*   west   en, rf_in, vss_src (two bonds), det_en
*   south  paddle1, vdd, paddle2
*   east   paddle3, rf_out, paddle4
*   north  gs_en, tsw_en, bias_ok, det_p, det_n
* rf_in sits beside the source pad, which returns M1's source loop on its own two bonds. The
* paddle's down-bonds carry the tap's, the decoupler's and the rest of the die's return, so they
* flank vdd and rf_out, away from the input.

* Bond wires of 1 nH, 25 um gold, about 1 mm long, with their skin-effect loss at 2.4 GHz. Each L
* runs from the board to the die, so that every coupling below has the same sign.
lb_en en b_en 1n
rb_en b_en pad_en 0.2
lb_rf_in rf_in b_rf_in 1n
rb_rf_in b_rf_in pad_rf_in 0.2
lb_vss_src1 vss b_vss_src1 1n
rb_vss_src1 b_vss_src1 pad_vss_src 0.2
lb_vss_src2 vss b_vss_src2 1n
rb_vss_src2 b_vss_src2 pad_vss_src 0.2
lb_det_en det_en b_det_en 1n
rb_det_en b_det_en pad_det_en 0.2
lb_paddle1 vss b_paddle1 1n
rb_paddle1 b_paddle1 vss_die 0.2
lb_vdd vdd b_vdd 1n
rb_vdd b_vdd pad_vdd 0.2
lb_paddle2 vss b_paddle2 1n
rb_paddle2 b_paddle2 vss_die 0.2
lb_paddle3 vss b_paddle3 1n
rb_paddle3 b_paddle3 vss_die 0.2
lb_rf_out rf_out b_rf_out 1n
rb_rf_out b_rf_out pad_rf_out 0.2
lb_paddle4 vss b_paddle4 1n
rb_paddle4 b_paddle4 vss_die 0.2
lb_gs_en gs_en b_gs_en 1n
rb_gs_en b_gs_en pad_gs_en 0.2
lb_tsw_en tsw_en b_tsw_en 1n
rb_tsw_en b_tsw_en pad_tsw_en 0.2
lb_bias_ok bias_ok b_bias_ok 1n
rb_bias_ok b_bias_ok pad_bias_ok 0.2
lb_det_p det_p b_det_p 1n
rb_det_p b_det_p pad_det_p 0.2
lb_det_n det_n b_det_n 1n
rb_det_n b_det_n pad_det_n 0.2

* Coupling of neighbours on one side. Two parallel 1 mm filaments at the pads' 100 um pitch give
* k = 0.48 (Grover), taken as 0.5. Bonds on two sides meet at right angles at the corner, and a
* bond two places away is left out.
k_en_rf_in lb_en lb_rf_in 0.5
k_rf_in_vss_src1 lb_rf_in lb_vss_src1 0.5
k_vss_src1_vss_src2 lb_vss_src1 lb_vss_src2 0.5
k_vss_src2_det_en lb_vss_src2 lb_det_en 0.5
k_paddle1_vdd lb_paddle1 lb_vdd 0.5
k_vdd_paddle2 lb_vdd lb_paddle2 0.5
k_paddle3_rf_out lb_paddle3 lb_rf_out 0.5
k_rf_out_paddle4 lb_rf_out lb_paddle4 0.5
k_gs_en_tsw_en lb_gs_en lb_tsw_en 0.5
k_tsw_en_bias_ok lb_tsw_en lb_bias_ok 0.5
k_bias_ok_det_p lb_bias_ok lb_det_p 0.5
k_det_p_det_n lb_det_p lb_det_n 0.5

* Lead and board pad on the pin side, an estimate of 0.1 pF a pin. It also keeps the pin from
* being a bare node between a source resistance and the bond wire, where ngspice's transient
* stalled with 'timestep too small' once the test switch was on.
cl_rf_in rf_in vss 0.1p
cl_rf_out rf_out vss 0.1p
cl_det_p det_p vss 0.1p
cl_det_n det_n vss 0.1p
cl_en en vss 0.1p
cl_det_en det_en vss 0.1p
cl_tsw_en tsw_en vss 0.1p
cl_gs_en gs_en vss 0.1p
cl_bias_ok bias_ok vss 0.1p

* Pad capacitance, an estimate because the kit's bondpad model is empty
cp_rf_in pad_rf_in vss_die 100f
cp_rf_out pad_rf_out vss_die 100f
cp_det_p pad_det_p vss_die 100f
cp_det_n pad_det_n vss_die 100f
cp_en pad_en vss_die 100f
cp_det_en pad_det_en vss_die 100f
cp_tsw_en pad_tsw_en vss_die 100f
cp_gs_en pad_gs_en vss_die 100f
cp_bias_ok pad_bias_ok vss_die 100f
cp_vdd pad_vdd vss_die 100f
cp_vss_src pad_vss_src vss_die 100f
.ends hasp_lna_pkg
