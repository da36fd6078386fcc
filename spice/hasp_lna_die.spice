* hasp-lna die level

.subckt hasp_lna_die g s d rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd vss

* Core between the coil ends
xcore g s d rf_out ibias vdd vss gain_hi gain_lo lna_core

* Bias
xbias en_core ibias idet bias_ok vdd vss bias_cgm

* Test path
xswitch rf_out det_rf tsw_on vdd vss test_switch
xdetector det_rf det_p det_n idet det_on vdd vss rf_detector

* Control inputs through kit buffers
xbuf_en en_core en vdd vss sg13g2_buf_1
xbuf_det det_on det_en vdd vss sg13g2_buf_1
xbuf_tsw tsw_on tsw_en vdd vss sg13g2_buf_1
xbuf_gs gs_on gs_en vdd vss sg13g2_buf_1

* Cascode gate drives from the one gain control. Each swings between vss and vdd, the cascode's
* bias, and lna_core filters it into its gate with its own rppd and cmim.
xinv_hi gain_hi gs_on vdd vss sg13g2_inv_1
xbuf_lo gain_lo gs_on vdd vss sg13g2_buf_1

* Wire loads of the drawn straps, which the leaf cells' own extractions do not hold. LVS compares
* the drawing with this level less this line, which make writes into build/lvs/.
.include hasp_lna_die_loads.spice
.ends hasp_lna_die
