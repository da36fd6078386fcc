lna_core alone in low gain, the fixtures of core.sp again with steer

.include model_inputs.spice
.include operating_point.spice
.include spice/coil.spice

vsup vdd 0 {vdd}

* Gate drive with the drain on its coil and the tap into 50 ohm. steer is held through its label, so
* its source takes M2c's share.
vla_g la_g 0 dc 0 ac 1
vla_s la_s 0 dc {source_op}
vla_d la_coil la_d dc 0
xla_ld vdd la_coil coil l={ld_h} q={ld_q}
rla_out la_out 0 50
vla_steer xla.steer 0 dc {steer_low_op}
ibias_la 0 la_ibias {ibias_op}
xla la_g la_s la_d la_out la_ibias vdd 0 0 vdd lna_core

* Source drive, otherwise the same
vlb_g lb_g 0 dc 0
vlb_s lb_s 0 dc {source_op} ac 1
vlb_d lb_coil lb_d dc 0
xlb_ld vdd lb_coil coil l={ld_h} q={ld_q}
rlb_out lb_out 0 50
vlb_steer xlb.steer 0 dc {steer_low_op}
ibias_lb 0 lb_ibias {ibias_op}
xlb lb_g lb_s lb_d lb_out lb_ibias vdd 0 0 vdd lna_core

* Drain drive with the other terminals held
vlc_g lc_g 0 dc 0
vlc_s lc_s 0 dc {source_op}
vlc_d lc_d 0 dc {drain_low_op} ac 1
vlc_o lc_out 0 dc 0
ibias_lc 0 lc_ibias {ibias_op}
xlc lc_g lc_s lc_d lc_out lc_ibias vdd 0 0 vdd lna_core

* Supply drive with steer and the other terminals held
vle_v le_vdd 0 dc {vdd} ac 1
vle_g le_g 0 dc 0
vle_s le_s 0 dc {source_op}
vle_d le_d 0 dc {drain_low_op}
vle_o le_out 0 dc 0
vle_steer xle.steer 0 dc {steer_low_op}
ibias_le 0 le_ibias {ibias_op}
xle le_g le_s le_d le_out le_ibias le_vdd 0 0 le_vdd lna_core

* Steer drive on a supply of its own, the other terminals held
vlk_v lk_vdd 0 dc {vdd}
vlk_g lk_g 0 dc 0
vlk_s lk_s 0 dc {source_op}
vlk_d lk_d 0 dc {drain_low_op}
vlk_o lk_out 0 dc 0
vlk_steer xlk.steer 0 dc {steer_low_op} ac 1
ibias_lk 0 lk_ibias {ibias_op}
xlk lk_g lk_s lk_d lk_out lk_ibias lk_vdd 0 0 lk_vdd lna_core

.control
* Check the bias of the held fixtures
op
let gate_source_low_v = v(xlc.gate) - v(lc_s)
let drain_low_a = -i(vlc_d)
let steer_low_a = -i(vlk_steer)
print gate_source_low_v drain_low_a steer_low_a

* Terminal currents and labelled nets at 2.4 GHz
ac lin 1 2.4e9 2.4e9
let la_ig = -i(vla_g)
let la_gate = v(xla.gate)
let la_is = i(vla_s)
let la_id = i(vla_d)
let la_d = v(la_d)
let la_out = v(la_out)
let la_isteer = -i(vla_steer)
let lb_ig = -i(vlb_g)
let lb_gate = v(xlb.gate)
let lb_is = -i(vlb_s)
let lc_id = -i(vlc_d)
let lc_io = -i(vlc_o)
let le_iv = -i(vle_v)
let lk_isteer = -i(vlk_steer)
let lk_iv = i(vlk_v)
print la_ig la_gate la_is la_id la_d la_out la_isteer
print lb_ig lb_gate lb_is lc_id lc_io le_iv lk_isteer lk_iv

* Output characteristic in low gain at the operating gate bias
dc vlc_d 0.05 1.6 0.005
let drain_low_a = -i(vlc_d)
wrdata output_low_sweep.txt drain_low_a
.endc
.end
