lna_core in low gain, M1's current and M2a's share against the gate net

.include model_inputs.spice
.include operating_point.spice

vsup vdd 0 {vdd}

* Gate net driven through its label, source held, steer held at its low-gain level
vm_g m_g 0 dc 0
vm_s m_s 0 dc {source_op}
vm_d m_d 0 dc {drain_low_op}
vm_o m_out 0 dc 0
vm_steer xm.steer 0 dc {steer_low_op}
vm_gate xm.gate 0 dc {gate_low_op}
ibias_m 0 m_ibias {ibias_op}
xm m_g m_s m_d m_out m_ibias vdd 0 0 vdd lna_core

.control
* Gate swept with the drain at its low-gain level
dc vm_gate -0.3 1.5 0.002
let gate_source = v(xm.gate) - v(m_s)
let source_a = i(vm_s)
let drain_a = -i(vm_d)
wrdata gate_low_sweep.txt gate_source source_a drain_a

.endc
.end
