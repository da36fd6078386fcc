hasp-lna die level with its coils and package, S-parameters in normal mode

.include spice/package.spice
.csparam Rbase=50

* Supply and normal-mode controls
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vdet det_en_src 0 0
rdet det_en_src det_en 1k
vtsw tsw_en_src 0 0
rtsw tsw_en_src tsw_en 1k
vgs gs_en_src 0 0
rgs gs_en_src gs_en 1k

* Ports at the pins, 0 V DC, so the on-chip DC block holds the bias
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* Voltmeter and logic loads
rdp det_p 0 10meg
rdn det_n 0 10meg
cok bias_ok 0 5f

xdut rf_in rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd 0 hasp_lna_pkg

.control
* Check the operating point at the coil ends, which lie outside the die level
op
let supply_ma = -i(vsup) * 1e3
let drain_v = v(xdut.xdie.d)
let source_v = v(xdut.xdie.s)
echo "supply_ma = $&supply_ma"
echo "drain_v = $&drain_v"
echo "source_v = $&source_v"

* Sweep for mu, 50 points a decade
sp dec 50 10e6 20e9
wrs2p wide.s2p

* Sweep across the band in 1 MHz steps
sp lin 85 2.4e9 2.484e9
wrs2p band.s2p
.endc
.end
