hasp-lna S21 at 2.4 GHz in both gains, for the gain step bench

.include step_inputs.spice
.include spice/package.spice

* Supply and receive-mode controls, gs_en from the bench
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rdet det_en 0 1k
rtsw tsw_en 0 1k
vgs gs_en_src 0 0
rgs gs_en_src gs_en 1k

* Ports at the pins, 0 V DC, so the on-chip DC block holds the bias
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 portnum 2 z0 50

rdp det_p 0 10meg
rdn det_n 0 10meg
cok bias_ok 0 5f

xdut rf_in rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd 0 hasp_lna_pkg

.control
* Receive, then low gain
sp lin 1 2.4g 2.4g
let s21_high_db = db(s_2_1)
echo "s21_high_db = $&s21_high_db"
op
let vdd_v = v(vdd)
alter vgs dc = $&vdd_v
sp lin 1 2.4g 2.4g
let s21_low_db = db(s_2_1)
echo "s21_low_db = $&s21_low_db"
.endc
.end
