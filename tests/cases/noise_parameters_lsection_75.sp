Noise parameters of the series L and R then shunt R section, with port 1 at 75 ohm

v1 in 0 dc 0 ac 1 portnum 1 z0 75
v2 out 0 dc 0 ac 1 portnum 2 z0 50
l1 in a 3n
r1 a out 30
r2 out 0 300

.control
sp lin 3 1g 3g 1
wrdata parameters.txt NFmin SOpt Rn NF Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2 Y_1_1 Y_1_2 Y_2_1 Y_2_2
.endc
.end
