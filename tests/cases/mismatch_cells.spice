* Cells of a mismatch run folder
.subckt divider in out gnd
r1 in out 1k
r2 out gnd 1k
.ends
