* Netlist with a continued .subckt line and parameters, for the views tests
.subckt amp in out
+ vdd vss gain=2
R1 in out 1k
.ends amp
.subckt amp_params a b params: w=1
R1 a b 1k
.ends
.subckt twice a b
.ends
.subckt twice a b
.ends
.subckt bare
.ends
