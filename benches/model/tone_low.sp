lna_core alone in low gain, one tone at g at several amplitudes, its source and drain on their coils and bonds

.include model_inputs.spice
.include operating_point.spice
.include spice/coil.spice

vsup vdd 0 {vdd}

* One fixture for each amplitude at g. The source returns through the source bonds as one wire, the
* tap through rf_out's pad and bond into 50 ohm.
vt1 t1 0 dc 0 sin(0 5m 2.4e9 0)
xls1 t1_s t1_sp coil l={ls_h} q={ls_q}
lt1_sb t1_sp t1_sr {source_return_h}
rt1_sb t1_sr 0 {source_return_ohm}
xld1 vdd t1_d coil l={ld_h} q={ld_q}
ct1_pad t1_out 0 {pad_f}
lt1_ob t1_out t1_ob {bond_h}
rt1_ob t1_ob t1_load {bond_ohm}
rt1_load t1_load 0 50
ibias_t1 0 t1_ibias {ibias_op}
xt1 t1 t1_s t1_d t1_out t1_ibias vdd 0 0 vdd lna_core

vt2 t2 0 dc 0 sin(0 100m 2.4e9 0)
xls2 t2_s t2_sp coil l={ls_h} q={ls_q}
lt2_sb t2_sp t2_sr {source_return_h}
rt2_sb t2_sr 0 {source_return_ohm}
xld2 vdd t2_d coil l={ld_h} q={ld_q}
ct2_pad t2_out 0 {pad_f}
lt2_ob t2_out t2_ob {bond_h}
rt2_ob t2_ob t2_load {bond_ohm}
rt2_load t2_load 0 50
ibias_t2 0 t2_ibias {ibias_op}
xt2 t2 t2_s t2_d t2_out t2_ibias vdd 0 0 vdd lna_core

vt3 t3 0 dc 0 sin(0 150m 2.4e9 0)
xls3 t3_s t3_sp coil l={ls_h} q={ls_q}
lt3_sb t3_sp t3_sr {source_return_h}
rt3_sb t3_sr 0 {source_return_ohm}
xld3 vdd t3_d coil l={ld_h} q={ld_q}
ct3_pad t3_out 0 {pad_f}
lt3_ob t3_out t3_ob {bond_h}
rt3_ob t3_ob t3_load {bond_ohm}
rt3_load t3_load 0 50
ibias_t3 0 t3_ibias {ibias_op}
xt3 t3 t3_s t3_d t3_out t3_ibias vdd 0 0 vdd lna_core

vt4 t4 0 dc 0 sin(0 200m 2.4e9 0)
xls4 t4_s t4_sp coil l={ls_h} q={ls_q}
lt4_sb t4_sp t4_sr {source_return_h}
rt4_sb t4_sr 0 {source_return_ohm}
xld4 vdd t4_d coil l={ld_h} q={ld_q}
ct4_pad t4_out 0 {pad_f}
lt4_ob t4_out t4_ob {bond_h}
rt4_ob t4_ob t4_load {bond_ohm}
rt4_load t4_load 0 50
ibias_t4 0 t4_ibias {ibias_op}
xt4 t4 t4_s t4_d t4_out t4_ibias vdd 0 0 vdd lna_core

vt5 t5 0 dc 0 sin(0 250m 2.4e9 0)
xls5 t5_s t5_sp coil l={ls_h} q={ls_q}
lt5_sb t5_sp t5_sr {source_return_h}
rt5_sb t5_sr 0 {source_return_ohm}
xld5 vdd t5_d coil l={ld_h} q={ld_q}
ct5_pad t5_out 0 {pad_f}
lt5_ob t5_out t5_ob {bond_h}
rt5_ob t5_ob t5_load {bond_ohm}
rt5_load t5_load 0 50
ibias_t5 0 t5_ibias {ibias_op}
xt5 t5 t5_s t5_d t5_out t5_ibias vdd 0 0 vdd lna_core

vt6 t6 0 dc 0 sin(0 300m 2.4e9 0)
xls6 t6_s t6_sp coil l={ls_h} q={ls_q}
lt6_sb t6_sp t6_sr {source_return_h}
rt6_sb t6_sr 0 {source_return_ohm}
xld6 vdd t6_d coil l={ld_h} q={ld_q}
ct6_pad t6_out 0 {pad_f}
lt6_ob t6_out t6_ob {bond_h}
rt6_ob t6_ob t6_load {bond_ohm}
rt6_load t6_load 0 50
ibias_t6 0 t6_ibias {ibias_op}
xt6 t6 t6_s t6_d t6_out t6_ibias vdd 0 0 vdd lna_core

vt7 t7 0 dc 0 sin(0 400m 2.4e9 0)
xls7 t7_s t7_sp coil l={ls_h} q={ls_q}
lt7_sb t7_sp t7_sr {source_return_h}
rt7_sb t7_sr 0 {source_return_ohm}
xld7 vdd t7_d coil l={ld_h} q={ld_q}
ct7_pad t7_out 0 {pad_f}
lt7_ob t7_out t7_ob {bond_h}
rt7_ob t7_ob t7_load {bond_ohm}
rt7_load t7_load 0 50
ibias_t7 0 t7_ibias {ibias_op}
xt7 t7 t7_s t7_d t7_out t7_ibias vdd 0 0 vdd lna_core

vt8 t8 0 dc 0 sin(0 500m 2.4e9 0)
xls8 t8_s t8_sp coil l={ls_h} q={ls_q}
lt8_sb t8_sp t8_sr {source_return_h}
rt8_sb t8_sr 0 {source_return_ohm}
xld8 vdd t8_d coil l={ld_h} q={ld_q}
ct8_pad t8_out 0 {pad_f}
lt8_ob t8_out t8_ob {bond_h}
rt8_ob t8_ob t8_load {bond_ohm}
rt8_load t8_load 0 50
ibias_t8 0 t8_ibias {ibias_op}
xt8 t8 t8_s t8_d t8_out t8_ibias vdd 0 0 vdd lna_core

.control
* Settle the tanks over 4 ns, then read 12 whole periods on a 5 ps grid
save t1 t1_d xt1.gate t1_s vt1#branch t2 t2_d xt2.gate t2_s vt2#branch t3 t3_d xt3.gate t3_s vt3#branch t4 t4_d xt4.gate t4_s vt4#branch t5 t5_d xt5.gate t5_s vt5#branch t6 t6_d xt6.gate t6_s vt6#branch t7 t7_d xt7.gate t7_s vt7#branch t8 t8_d xt8.gate t8_s vt8#branch
tran 5p 9n 0 5p
linearize t1 t1_d xt1.gate t1_s vt1#branch t2 t2_d xt2.gate t2_s vt2#branch t3 t3_d xt3.gate t3_s vt3#branch t4 t4_d xt4.gate t4_s vt4#branch t5 t5_d xt5.gate t5_s vt5#branch t6 t6_d xt6.gate t6_s vt6#branch t7 t7_d xt7.gate t7_s vt7#branch t8 t8_d xt8.gate t8_s vt8#branch
wrdata tone_low.txt t1 t1_d xt1.gate t1_s vt1#branch t2 t2_d xt2.gate t2_s vt2#branch t3 t3_d xt3.gate t3_s vt3#branch t4 t4_d xt4.gate t4_s vt4#branch t5 t5_d xt5.gate t5_s vt5#branch t6 t6_d xt6.gate t6_s vt6#branch t7 t7_d xt7.gate t7_s vt7#branch t8 t8_d xt8.gate t8_s vt8#branch
.endc
.end
