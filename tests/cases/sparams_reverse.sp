Two-port of 50 ohm ports with a forward and a reverse transconductance, S21 and S12 far apart

* Normalised to 50 ohm, y11 = y22 = 1, y21 = 50 gf = -4 and y12 = 50 gr = 0.05, so
* S21 = -2 y21 / (4 - y12 y21) = 8 / 4.2 (5.597 dB) and S12 = -2 y12 / 4.2 = -0.1 / 4.2 (-32.465 dB)
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in 0 50
r2 out 0 50
gforward out 0 in 0 -0.08
greverse in 0 out 0 0.001
.csparam Rbase=50

.control
sp dec 50 10e6 20e9
wrs2p wide.s2p
sp lin 85 2.4e9 2.484e9
wrs2p band.s2p
.endc
.end
