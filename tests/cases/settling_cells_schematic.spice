* Cells file in the form that signoff writes into a run folder, with the detector as a schematic
* rf_detector
.subckt rf_detector rf det_p det_n idet en vdd vss
R1 rf det_p 1k
.ends
