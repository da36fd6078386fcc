lna_core with its coils, S-parameters at 2.4 GHz

.include spice/coil.spice
.csparam Rbase=50

* Supply and the bias generator's nominal current
vsup vdd 0 {vdd}
iref 0 ibias 187.5u

* Ports, 0 V DC, so the on-chip DC block holds the gate bias
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50

* Gate, source and drain coils
xlg in g coil l=4.75n q=8
xls s 0 coil l=0.5n q=5
xld vdd d coil l=6n q=6

xcore g s d out ibias vdd 0 vdd 0 lna_core

.control
* Report the bias through the labelled inner nets
op
let gate_v = v(xcore.gate)
let mid_v = v(xcore.mid)
let supply_ma = -i(vsup) * 1e3
echo "gate_v = $&gate_v"
echo "mid_v = $&mid_v"
echo "supply_ma = $&supply_ma"

* Read the forward gain at 2.4 GHz
sp lin 1 2.4e9 2.4e9
let s21_db = db(s_2_1)
echo "s21_db = $&s21_db"
.endc
.end
