Unilateral amplifier with S11 0.2, S21 -2, S12 0 and S22 1/3

* Input 75 ohm to ground, a 50 mS transconductance, output 100 ohm to ground
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in 0 75
g1 out 0 in 0 0.05
r2 out 0 100
.csparam Rbase=50

.control
sp dec 50 10e6 20e9
wrs2p wide.s2p
sp lin 85 2.4e9 2.484e9
wrs2p band.s2p
.endc
.end
