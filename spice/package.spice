* hasp-lna in its package

.include spice/coil.spice
.include spice/hasp_lna.spice

* Pins on the board side, pads on the chip side
.subckt hasp_lna_pkg rf_in rf_out det_p det_n en det_en tsw_en bias_ok vdd vss

* Die
xdie pad_rf_in pad_rf_out pad_det_p pad_det_n pad_en pad_det_en pad_tsw_en pad_bias_ok
+ pad_vdd vss_die hasp_lna

* Bond wires, one a pad
xb_rf_in rf_in pad_rf_in bond
xb_rf_out pad_rf_out rf_out bond
xb_det_p pad_det_p det_p bond
xb_det_n pad_det_n det_n bond
xb_en en pad_en bond
xb_det_en det_en pad_det_en bond
xb_tsw_en tsw_en pad_tsw_en bond
xb_bias_ok pad_bias_ok bias_ok bond
xb_vdd vdd pad_vdd bond

* Exposed paddle, four down-bonds shared by every block
xb_paddle1 vss_die vss bond
xb_paddle2 vss_die vss bond
xb_paddle3 vss_die vss bond
xb_paddle4 vss_die vss bond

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
cl_bias_ok bias_ok vss 0.1p

* Pad capacitance, an estimate because the kit's bondpad model is empty
cp_rf_in pad_rf_in vss_die 100f
cp_rf_out pad_rf_out vss_die 100f
cp_det_p pad_det_p vss_die 100f
cp_det_n pad_det_n vss_die 100f
cp_en pad_en vss_die 100f
cp_det_en pad_det_en vss_die 100f
cp_tsw_en pad_tsw_en vss_die 100f
cp_bias_ok pad_bias_ok vss_die 100f
cp_vdd pad_vdd vss_die 100f
.ends hasp_lna_pkg
