* hasp-lna with its control logic in its package

.include spice/package.spice
.include spice/hasp_lna_top.spice

* Pins on the board side, pads on the chip side
.subckt hasp_lna_top_pkg rf_in rf_out det_p det_n clk rst_n mode1 mode0 ready vdd vss

* Die
xdie pad_rf_in pad_rf_out pad_det_p pad_det_n pad_clk pad_rst_n pad_mode1 pad_mode0 pad_ready
+ pad_vdd vss_die pad_vss_src hasp_lna_top

* Pad order around the die, one side at a time from the corner before it. lna_ctrl's pins take
* the places of the analog top's controls, and the RF, supply and ground pads stay where they are.
*   west   mode0, rf_in, vss_src (two bonds), mode1
*   south  paddle1, vdd, paddle2
*   east   paddle3, rf_out, paddle4
*   north  clk, rst_n, ready, det_p, det_n
* rf_in sits beside the source pad, which returns M1's source loop on its own two bonds. The
* paddle's down-bonds carry the tap's, the decoupler's and the rest of the die's return, so they
* flank vdd and rf_out, away from the input. The clock is placed on the side away from rf_in.

* Bond wires of 1 nH, 25 um gold, about 1 mm long, with their skin-effect loss at 2.4 GHz. Each L
* runs from the board to the die, so that every coupling below has the same sign.
lb_mode0 mode0 b_mode0 1n
rb_mode0 b_mode0 pad_mode0 0.2
lb_rf_in rf_in b_rf_in 1n
rb_rf_in b_rf_in pad_rf_in 0.2
lb_vss_src1 vss b_vss_src1 1n
rb_vss_src1 b_vss_src1 pad_vss_src 0.2
lb_vss_src2 vss b_vss_src2 1n
rb_vss_src2 b_vss_src2 pad_vss_src 0.2
lb_mode1 mode1 b_mode1 1n
rb_mode1 b_mode1 pad_mode1 0.2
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
lb_clk clk b_clk 1n
rb_clk b_clk pad_clk 0.2
lb_rst_n rst_n b_rst_n 1n
rb_rst_n b_rst_n pad_rst_n 0.2
lb_ready ready b_ready 1n
rb_ready b_ready pad_ready 0.2
lb_det_p det_p b_det_p 1n
rb_det_p b_det_p pad_det_p 0.2
lb_det_n det_n b_det_n 1n
rb_det_n b_det_n pad_det_n 0.2

* Coupling of neighbours on one side. Two parallel 1 mm filaments at the pads' 100 um pitch give
* k = 0.48 (Grover), taken as 0.5. Bonds on two sides meet at right angles at the corner, and a
* bond two places away is left out.
k_mode0_rf_in lb_mode0 lb_rf_in 0.5
k_rf_in_vss_src1 lb_rf_in lb_vss_src1 0.5
k_vss_src1_vss_src2 lb_vss_src1 lb_vss_src2 0.5
k_vss_src2_mode1 lb_vss_src2 lb_mode1 0.5
k_paddle1_vdd lb_paddle1 lb_vdd 0.5
k_vdd_paddle2 lb_vdd lb_paddle2 0.5
k_paddle3_rf_out lb_paddle3 lb_rf_out 0.5
k_rf_out_paddle4 lb_rf_out lb_paddle4 0.5
k_clk_rst_n lb_clk lb_rst_n 0.5
k_rst_n_ready lb_rst_n lb_ready 0.5
k_ready_det_p lb_ready lb_det_p 0.5
k_det_p_det_n lb_det_p lb_det_n 0.5

* Lead and board pad on the pin side, an estimate of 0.1 pF a pin
cl_rf_in rf_in vss 0.1p
cl_rf_out rf_out vss 0.1p
cl_det_p det_p vss 0.1p
cl_det_n det_n vss 0.1p
cl_clk clk vss 0.1p
cl_rst_n rst_n vss 0.1p
cl_mode1 mode1 vss 0.1p
cl_mode0 mode0 vss 0.1p
cl_ready ready vss 0.1p

* Pad capacitance, an estimate because the kit's bondpad model is empty
cp_rf_in pad_rf_in vss_die 100f
cp_rf_out pad_rf_out vss_die 100f
cp_det_p pad_det_p vss_die 100f
cp_det_n pad_det_n vss_die 100f
cp_clk pad_clk vss_die 100f
cp_rst_n pad_rst_n vss_die 100f
cp_mode1 pad_mode1 vss_die 100f
cp_mode0 pad_mode0 vss_die 100f
cp_ready pad_ready vss_die 100f
cp_vdd pad_vdd vss_die 100f
cp_vss_src pad_vss_src vss_die 100f
.ends hasp_lna_top_pkg
