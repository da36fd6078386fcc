hasp-lna normal-mode S21 for the test-mode bench

.include testmode_inputs.spice
.include spice/package.spice

* Supply and normal-mode controls
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rdet det_en 0 1k
rtsw tsw_en 0 1k
rgs gs_en 0 1k

* Ports at the pins, 0 V DC, so the on-chip DC block holds the bias
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 portnum 2 z0 50

* Voltmeter and the tester's input
cmeter_p det_p 0 3p
cmeter_n det_n 0 3p
rmeter_p det_p 0 10meg
rmeter_n det_n 0 10meg
cbias_ok bias_ok 0 3p

xdut rf_in rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd 0 hasp_lna_pkg

.control
sp lin 1 2.4g 2.4g
let s21_sp_db = db(s_2_1)
echo "s21_sp_db = $&s21_sp_db"
.endc
.end
