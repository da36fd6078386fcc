Noise parameters of a two-port with complex noise correlation

* Series R into a shunt C, whose voltage drives the output through 50 mS, so both port
* currents carry the same resistor noise with a frequency-dependent phase
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 40
c1 mid 0 2p
g1 out 0 mid 0 0.05
r2 out 0 200

.control
sp lin 3 1g 3g 1
wrdata parameters.txt NFmin SOpt Rn NF Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2 Y_1_1 Y_1_2 Y_2_1 Y_2_2
.endc
.end
