Matched 3.01 dB tee attenuator, written as the sp bench writes its two sweeps

* Tee pad for a loss of exactly 2 in power: series 50(3 - 2 sqrt 2), shunt 100 sqrt 2
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 8.578643763
r2 mid 0 141.4213562
r3 mid out 8.578643763
.csparam Rbase=50

.control
sp dec 50 10e6 20e9
wrs2p wide.s2p
sp lin 85 2.4e9 2.484e9
wrs2p band.s2p
.endc
.end
