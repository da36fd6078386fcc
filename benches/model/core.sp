lna_core alone at its operating point, terminal admittances, drain noise and output characteristic

.include model_inputs.spice
.include operating_point.spice
.include spice/coil.spice

vsup vdd 0 {vdd}

* Gate drive with the drain on its coil and the tap into 50 ohm
va_g a_g 0 dc 0 ac 1
va_s a_s 0 dc {source_op}
va_d a_coil a_d dc 0
xa_ld vdd a_coil coil l={ld_h} q={ld_q}
ra_out a_out 0 50
ibias_a 0 a_ibias {ibias_op}
xa a_g a_s a_d a_out a_ibias vdd 0 vdd 0 lna_core

* Source drive, otherwise the same
vb_g b_g 0 dc 0
vb_s b_s 0 dc {source_op} ac 1
vb_d b_coil b_d dc 0
xb_ld vdd b_coil coil l={ld_h} q={ld_q}
rb_out b_out 0 50
ibias_b 0 b_ibias {ibias_op}
xb b_g b_s b_d b_out b_ibias vdd 0 vdd 0 lna_core

* Drain drive with the other terminals held
vc_g c_g 0 dc 0
vc_s c_s 0 dc {source_op}
vc_d c_d 0 dc {drain_op} ac 1
vc_o c_out 0 dc 0
ibias_c 0 c_ibias {ibias_op}
xc c_g c_s c_d c_out c_ibias vdd 0 vdd 0 lna_core

* Output drive with the other terminals held
vd_g d_g 0 dc 0
vd_s d_s 0 dc {source_op}
vd_d d_d 0 dc {drain_op}
vd_o d_out 0 dc 0 ac 1
ibias_d 0 d_ibias {ibias_op}
xd d_g d_s d_d d_out d_ibias vdd 0 vdd 0 lna_core

* Supply drive with the other terminals held
ve_v e_vdd 0 dc {vdd} ac 1
ve_g e_g 0 dc 0
ve_s e_s 0 dc {source_op}
ve_d e_d 0 dc {drain_op}
ve_o e_out 0 dc 0
ibias_e 0 e_ibias {ibias_op}
xe e_g e_s e_d e_out e_ibias e_vdd 0 e_vdd 0 lna_core

* Drain noise into a noiseless sense resistor, gate and source held
vf_g f_g 0 dc 0 ac 1
vf_s f_s 0 dc {source_op}
vf_d f_supply 0 dc {drain_op}
rf_sense f_supply f_d 1 noisy=0
vf_o f_out 0 dc 0
ibias_f 0 f_ibias {ibias_op}
xf f_g f_s f_d f_out f_ibias vdd 0 vdd 0 lna_core

* Gate drive with mid held through its label, so no drain swing reaches the gate
vi_g i_g 0 dc 0 ac 1
vi_s i_s 0 dc {source_op}
vi_d i_d 0 dc {drain_op}
vi_o i_out 0 dc 0
vi_mid xi.mid 0 dc {mid_op}
ibias_i 0 i_ibias {ibias_op}
xi i_g i_s i_d i_out i_ibias vdd 0 vdd 0 lna_core

* Test switch off, as in normal mode
vg_a g_a 0 dc 0 ac 1
vg_on g_on 0 dc 0
xg g_a g_b g_on vdd 0 test_switch

* The gate-source capacitor alone
vh h_a 0 dc 0 ac 1
xh h_a 0 cap_cmim w={cext_w} l={cext_l}

* The gate feed resistor alone
vj j_a 0 dc 0 ac 1
xj j_a 0 0 rppd w={rb_w} l={rb_l} b=0

.control
* Check the bias of the held fixtures
op
let gate_source_v = v(xc.gate) - v(c_s)
let drain_a = -i(vc_d)
print gate_source_v drain_a

* Terminal currents and labelled nets at 2.4 GHz
ac lin 1 2.4e9 2.4e9
let a_ig = -i(va_g)
let a_gate = v(xa.gate)
let a_is = i(va_s)
let a_id = i(va_d)
let a_d = v(a_d)
let a_out = v(a_out)
let b_ig = -i(vb_g)
let b_gate = v(xb.gate)
let b_is = -i(vb_s)
let b_id = i(vb_d)
let b_d = v(b_d)
let b_out = v(b_out)
let c_id = -i(vc_d)
let c_io = -i(vc_o)
let c_is = -i(vc_s)
let c_ig = -i(vc_g)
let d_io = -i(vd_o)
let d_id = -i(vd_d)
let e_iv = -i(ve_v)
let g_ia = -i(vg_a)
let h_ia = -i(vh)
let i_ig = -i(vi_g)
let i_gate = v(xi.gate)
let j_ia = -i(vj)
print a_ig a_gate a_is a_id a_d a_out
print b_ig b_gate b_is b_id b_d b_out
print c_id c_io c_is c_ig d_io d_id e_iv g_ia h_ia i_ig i_gate j_ia

* Drain noise current density, A^2/Hz through the 1 ohm sense
noise v(f_d, f_supply) vf_g lin 1 2.4e9 2.4e9
setplot noise1
let drain_noise_a2 = onoise_spectrum^2
print drain_noise_a2

* Output characteristic at the operating gate bias
dc vc_d 0.05 1.6 0.005
let drain_a = -i(vc_d)
wrdata output_sweep.txt drain_a
.endc
.end
