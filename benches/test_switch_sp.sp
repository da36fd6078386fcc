test_switch alone, on-resistance at 2.4 GHz

.csparam Rbase=50

* Supply, and the test-mode control through the kit buffer that drives on in hasp_lna
vsup vdd 0 {vdd}
vtsw tsw_src 0 {vdd}
rtsw tsw_src tsw_en 1k
xbuf on tsw_en vdd 0 sg13g2_buf_1

* Ports at 0 V DC on a and b, the DC that each sees in the circuit: the tap's rppd holds rf_out
* at vss, and the detector's input is DC-blocked, so the closed switch sets b
v1 a 0 dc 0 ac 1 portnum 1 z0 50
v2 b 0 dc 0 ac 1 portnum 2 z0 50

xdut a b on vdd 0 test_switch

.control
* Check the gate drive
op
let on_v = v(on)
let drive = v(on)/v(vdd)
set drive = "$&drive"
echo "on_v = $&on_v"

* Read the series branch and the shunt capacitances from the Y-parameters at 2.4 GHz. The
* on-resistance is the real part of the pi model's series branch, -1/Y21.
sp lin 1 2.4e9 2.4e9
let z0 = 50
let det = (1 + s_1_1)*(1 + s_2_2) - s_1_2*s_2_1
let y11 = ((1 - s_1_1)*(1 + s_2_2) + s_1_2*s_2_1)/(z0*det)
let y22 = ((1 + s_1_1)*(1 - s_2_2) + s_1_2*s_2_1)/(z0*det)
let y21 = -2*s_2_1/(z0*det)
let y12 = -2*s_1_2/(z0*det)
let series = -1/y21
let omega = 2*pi*2.4e9
let ron_ohm = real(series)
let xon_ohm = imag(series)
let ca_ff = imag(y11 + y21)/omega*1e15
let cb_ff = imag(y22 + y12)/omega*1e15

* Withhold the figures when the buffer has not closed the switch
if $drive < 0.95
  echo "test_switch_sp: on sits at $drive of vdd, no readings"
else
  echo "ron_ohm = $&ron_ohm"
  echo "xon_ohm = $&xon_ohm"
  echo "ca_ff = $&ca_ff"
  echo "cb_ff = $&cb_ff"
end
.endc
.end
