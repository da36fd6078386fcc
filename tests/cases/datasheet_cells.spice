* Cells file in the form that signoff writes into a run folder, cut down for the datasheet tests
* lna_core, extracted by the project
* lna_core
.subckt lna_core g s d out ibias vdd vss
R1 g s 1k
.ends
* rf_detector, extracted by Magic
.subckt rf_detector rf det_p det_n idet en vdd vss
R1 rf det_p 1k
.ends
* bias_cgm
.subckt bias_cgm en ibias idet bias_ok vdd vss
R1 en ibias 1k
.ends
