* hasp-lna with its control logic

* The logic itself runs in Icarus through d_cosim. The deck that places hasp_lna_top gives the
* model line of lna_ctrl_logic, with the path of lna_ctrl compiled by iverilog, because that path
* differs from one machine to the next.

.subckt hasp_lna_top rf_in rf_out det_p det_n clk rst_n mode1 mode0 ready vdd vss vss_src

xanalog rf_in rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd vss vss_src hasp_lna

* Input receivers
xbuf_clk clk_in clk vdd vss sg13g2_buf_1
xbuf_rst rst_in rst_n vdd vss sg13g2_buf_1
xbuf_mode1 mode1_in mode1 vdd vss sg13g2_buf_1
xbuf_mode0 mode0_in mode0 vdd vss sg13g2_buf_1

* Control logic, between bridges at half the supply
abridge_in [clk_in rst_in mode1_in mode0_in bias_ok] [clk_d rst_d mode1_d mode0_d bias_ok_d] lna_ctrl_in
alogic [clk_d rst_d mode1_d mode0_d bias_ok_d] [en_d det_en_d tsw_en_d gs_en_d ready_d] lna_ctrl_logic
abridge_out [en_d det_en_d tsw_en_d gs_en_d ready_d] [en det_en tsw_en gs_en ready_out] lna_ctrl_out

* Bridges with the delays of a kit gate, not XSPICE's 1 ns
.model lna_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model lna_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* ready drives its pad through a kit buffer, as en, det_en, tsw_en and gs_en enter hasp_lna through theirs
xbuf_ready ready ready_out vdd vss sg13g2_buf_1
.ends hasp_lna_top
