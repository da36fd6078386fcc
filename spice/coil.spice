* Lumped coil

* Spiral coil as series L and R, with R set by Q at 2.4 GHz and kept at DC
.subckt coil a b l=1n q=8
L1 a mid {l}
R1 mid b {2*3.14159265*2.4e9*l/q}
.ends coil
