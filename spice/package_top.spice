* hasp-lna with its control logic in its package

.include spice/package.spice
.include spice/hasp_lna_top.spice

* Pins on the board side, pads on the chip side
.subckt hasp_lna_top_pkg rf_in rf_out det_p det_n clk rst_n mode1 mode0 ready vdd vss

* Die
xdie pad_rf_in pad_rf_out pad_det_p pad_det_n pad_clk pad_rst_n pad_mode1 pad_mode0 pad_ready
+ pad_vdd vss_die hasp_lna_top

* Bond wires, one a pad
xb_rf_in rf_in pad_rf_in bond
xb_rf_out pad_rf_out rf_out bond
xb_det_p pad_det_p det_p bond
xb_det_n pad_det_n det_n bond
xb_clk clk pad_clk bond
xb_rst_n rst_n pad_rst_n bond
xb_mode1 mode1 pad_mode1 bond
xb_mode0 mode0 pad_mode0 bond
xb_ready pad_ready ready bond
xb_vdd vdd pad_vdd bond

* Exposed paddle, four down-bonds shared by every block
xb_paddle1 vss_die vss bond
xb_paddle2 vss_die vss bond
xb_paddle3 vss_die vss bond
xb_paddle4 vss_die vss bond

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
.ends hasp_lna_top_pkg
