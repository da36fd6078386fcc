* Lumped coil and bond wire

* Spiral coil as series L and R, with R set by Q at 2.4 GHz and kept at DC
.subckt coil a b l=1n q=8
L1 a mid {l}
R1 mid b {2*3.14159265*2.4e9*l/q}
.ends coil

* Bond wire of 1 nH, 25 um gold, about 1 mm long, with its skin-effect loss at 2.4 GHz
.subckt bond a b
L1 a mid 1n
R1 mid b 0.2
.ends bond
