lna_core with its source and drain coils and the tap into 50 ohm, two tones at the gate

.include model_inputs.spice
.include operating_point.spice
.include spice/coil.spice

vsup vdd 0 {vdd}
ibias 0 ib {ibias_op}

* Tones of 12 mV at g from 1 ns, 40 MHz apart
vtone_low g_low 0 dc 0 sin(0 12m 2.38e9 1n)
vtone_high g g_low dc 0 sin(0 12m 2.42e9 1n)
xls s 0 coil l={ls_h} q={ls_q}
xld vdd d coil l={ld_h} q={ld_q}
rload out 0 50

xcore g s d out ib vdd 0 vdd 0 lna_core

.control
save d xcore.gate s
tran 5p 66n 0 5p
linearize d xcore.gate s
wrdata two_tone.txt d xcore.gate s
.endc
.end
