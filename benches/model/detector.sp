rf_detector in test mode, coupling through the switch and the pair's DC curve

.include model_inputs.spice
.include operating_point.spice

vsup vdd 0 {vdd}

* Bias generator feeding the detector's tail, its core output held at the core's bias voltage
xbias_a vdd ibias_a idet_a ok_a vdd 0 bias_cgm
vibias_a ibias_a 0 {ibias_v_op}
cok_a ok_a 0 5f

* Switch on into the detector, driven from out
vdrive out 0 dc 0 ac 1
xswitch out det_rf vdd vdd 0 test_switch
xdet det_rf det_p det_n idet_a vdd vdd 0 rf_detector
rdp det_p 0 10meg
rdn det_n 0 10meg

* A second detector whose pair's gate is held at vb plus an offset through the labelled nets gate and
* vb, because C1 blocks a DC offset on rf
xbias_b vdd ibias_b idet_b ok_b vdd 0 bias_cgm
vibias_b ibias_b 0 {ibias_v_op}
cok_b ok_b 0 5f
xpair pair_rf pair_p pair_n idet_b vdd vdd 0 rf_detector
rpair pair_rf 0 1meg
egate xpair.gate offset_ref xpair.vb 0 1
voffset offset_ref 0 dc 0
rpp pair_p 0 10meg
rpn pair_n 0 10meg

.control
* Bias current of the generator into the held core node
op
let ibias_a = i(vibias_a)
print ibias_a

* Coupling to the pair's gate and the load on out at 2.4 GHz
ac lin 1 2.4e9 2.4e9
let det_gate = v(xdet.gate)
let switch_on = -i(vdrive)
print det_gate switch_on

* Differential output against the offset on the pair's gate
dc voffset -0.04 0.04 0.001
let difference = v(pair_p) - v(pair_n)
wrdata detector_sweep.txt difference
.endc
.end
