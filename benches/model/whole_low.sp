hasp-lna whole circuit in low gain, operating point and S21 at 2.4 GHz for the model

.include model_inputs.spice
.include spice/package.spice
.csparam Rbase=50

* Supply and low-gain controls
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vdet det_en_src 0 0
rdet det_en_src det_en 1k
vtsw tsw_en_src 0 0
rtsw tsw_en_src tsw_en 1k
vgs gs_en_src 0 {vdd}
rgs gs_en_src gs_en 1k

* Ports at the pins, 0 V DC
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

rdp det_p 0 10meg
rdn det_n 0 10meg
cok bias_ok 0 5f

xdut rf_in rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd 0 hasp_lna_pkg

.control
* Read the operating point through the labelled nets
op
let supply_a = -i(vsup)
let gate_v = v(xdut.xdie.xblock.xcore.gate)
let source_v = v(xdut.xdie.s)
let drain_v = v(xdut.xdie.d)
let mid_v = v(xdut.xdie.xblock.xcore.mid)
let casc_v = v(xdut.xdie.xblock.xcore.casc)
let ibias_v = v(xdut.xdie.xblock.ibias)
let steer_v = v(xdut.xdie.xblock.xcore.steer)
let casc_lo_v = v(xdut.xdie.xblock.xcore.casc_lo)
let casc_hi_v = v(xdut.xdie.xblock.xcore.casc_hi)
print supply_a gate_v source_v drain_v mid_v steer_v casc_lo_v casc_hi_v

* Transistor S21 and S11 at 2.4 GHz in low gain
sp lin 1 2.4e9 2.4e9
let s21 = s_2_1
let s11 = s_1_1
print s21 s11
.endc
.end
