lna_core drain current against gate voltage, bias current swept

.include model_inputs.spice
.include spice/coil.spice

vsup vdd 0 {vdd}
iref 0 ibias 187.5u

* Coils in place for their DC resistance
xlg in g coil l={lg_h} q={lg_q}
vin in 0 0
xls s source_pad coil l={ls_h} q={ls_q}
rsource_bonds source_pad 0 {source_return_ohm}
xld vdd d coil l={ld_h} q={ld_q}
rout out 0 50

xcore g s d out ibias vdd 0 vdd 0 lna_core

.control
dc iref 1u 6m 2u
let vgs = v(xcore.gate) - v(s)
let supply_a = -i(vsup)
wrdata gm_sweep.txt vgs supply_a
.endc
.end
