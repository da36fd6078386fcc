hasp-lna bias start-up
.param tramp=100u
.param tpulse=1
.option method=gear reltol=1e-4

* Feed the supply through 0.5 ohm
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 0.5
vtarget target 0 {0.95*vdd}

* Drive en through 1 kohm and a kit buffer, high with the supply and low for 31 ns at tpulse
ven en_src 0 pwl(0 0 {tramp} {vdd} {tpulse} {vdd} {tpulse+100p} 0 {tpulse+31n} 0 {tpulse+31.1n} {vdd})
ren en_src en_in 1k
xbuf en en_in vdd 0 sg13g2_buf_1

* Cell under test
xdut en ibias idet bias_ok vdd 0 bias_cgm

* Load each output with its next stage
vmeter_ibias ibias mirror 0
xmirror mirror mirror 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
vmeter_idet idet diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=4u l=1u ng=1
xload ok_load bias_ok vdd 0 sg13g2_inv_1

.control
set failed = 0

* The reference current is read as ibias over the mirror ratio of bias_cgm, the
* finger count of its ibias leg over that of its reference leg. Change ratio
* together with the ibias leg.
let ratio = 19 / 5

* Ramp the supply over 100 us
tran 100n 110u 0 500n
let points = length(time)
set points_slow = "$&points"
let t95 = -1
let ibias_read = 1e30
let ibias_end = 1e30
let idet_end = 1e30
let ok_end = 1e30
let supply_end = 1e30
let mirror_end = 1e30
meas tran t95 when v(vdd)=v(target) rise=1
let tread = t95 + 1e-6
meas tran ibias_read find i(vmeter_ibias) at=$&tread
meas tran ibias_end avg i(vmeter_ibias) from=109u to=110u
meas tran idet_end avg i(vmeter_idet) from=109u to=110u
meas tran ok_end avg v(bias_ok) from=109u to=110u
meas tran supply_end avg i(vsup) from=109u to=110u
meas tran mirror_end avg v(mirror) from=109u to=110u
if t95 < 0 or ibias_read > 1e29 or ibias_end > 1e29 or idet_end > 1e29 or ok_end > 1e29 or supply_end > 1e29 or mirror_end > 1e29
  echo "startup: a measure of the slow ramp failed"
  set failed = 1
end
let value = ibias_read * 1e6 / ratio
set iref_slow_1us = "$&value"
let value = ibias_end * 1e6 / ratio
set iref_slow_end = "$&value"
let value = ibias_end * 1e6
set ibias_slow = "$&value"
let value = idet_end * 1e6
set idet_slow = "$&value"
let value = -supply_end * 1e6
set bias_ua = "$&value"
set ok_slow = "$&ok_end"
set mirror_slow = "$&mirror_end"
echo "startup: slow ramp done, $points_slow points"

* Ramp the supply over 10 ns
alterparam tramp=10n
reset
tran 1n 3u 0 20n
let points = length(time)
set points_fast = "$&points"
let t95 = -1
let ibias_read = 1e30
let ibias_end = 1e30
let idet_end = 1e30
let ok_end = 1e30
meas tran t95 when v(vdd)=v(target) rise=1
let tread = t95 + 1e-6
meas tran ibias_read find i(vmeter_ibias) at=$&tread
meas tran ibias_end avg i(vmeter_ibias) from=2.9u to=3u
meas tran idet_end avg i(vmeter_idet) from=2.9u to=3u
meas tran ok_end avg v(bias_ok) from=2.9u to=3u
if t95 < 0 or ibias_read > 1e29 or ibias_end > 1e29 or idet_end > 1e29 or ok_end > 1e29
  echo "startup: a measure of the fast ramp failed"
  set failed = 1
end
let value = ibias_read * 1e6 / ratio
set iref_fast_1us = "$&value"
let value = ibias_end * 1e6 / ratio
set iref_fast_end = "$&value"
let value = ibias_end * 1e6
set ibias_fast = "$&value"
let value = idet_end * 1e6
set idet_fast = "$&value"
set ok_fast = "$&ok_end"
echo "startup: fast ramp done, $points_fast points"

* Ramp over 10 ns again, then pull en low for one 32 MHz cycle at 2 us
alterparam tpulse=2u
reset
tran 1n 4u 0 20n
let points = length(time)
set points_pulse = "$&points"
let ibias_low = 1e30
let ok_low = 1e30
let supply_low = 1e30
let ibias_read = 1e30
let ibias_end = 1e30
let ok_end = 1e30
meas tran ibias_low find i(vmeter_ibias) at=2.03u
meas tran ok_low find v(bias_ok) at=2.03u
meas tran supply_low find i(vsup) at=2.03u
meas tran ibias_read find i(vmeter_ibias) at=3.031u
meas tran ibias_end avg i(vmeter_ibias) from=3.9u to=4u
meas tran ok_end avg v(bias_ok) from=3.9u to=4u
if ibias_low > 1e29 or ok_low > 1e29 or supply_low > 1e29 or ibias_read > 1e29 or ibias_end > 1e29 or ok_end > 1e29
  echo "startup: a measure of the en pulse failed"
  set failed = 1
end
let value = ibias_low * 1e6 / ratio
set iref_pulse_low = "$&value"
let value = -supply_low * 1e6
set off_ua = "$&value"
let value = ibias_read * 1e6 / ratio
set iref_pulse_1us = "$&value"
let value = ibias_end * 1e6 / ratio
set iref_pulse_end = "$&value"
set ok_pulse_low = "$&ok_low"
set ok_pulse = "$&ok_end"
echo "startup: en pulse done, $points_pulse points"

* Print the figures
if $failed = 0
  echo "iref_slow_1us_ua = $iref_slow_1us"
  echo "iref_slow_end_ua = $iref_slow_end"
  echo "iref_fast_1us_ua = $iref_fast_1us"
  echo "iref_fast_end_ua = $iref_fast_end"
  echo "iref_pulse_1us_ua = $iref_pulse_1us"
  echo "iref_pulse_end_ua = $iref_pulse_end"
  compose readings values $iref_slow_1us $iref_slow_end $iref_fast_1us $iref_fast_end $iref_pulse_1us $iref_pulse_end
  let least = vecmin(readings)
  echo "iref_ua = $&least"
  echo "ibias_slow_end_ua = $ibias_slow"
  echo "ibias_fast_end_ua = $ibias_fast"
  echo "idet_slow_end_ua = $idet_slow"
  echo "idet_fast_end_ua = $idet_fast"
  echo "mirror_vgs_v = $mirror_slow"
  echo "bias_ua = $bias_ua"
  echo "bias_ok_slow_end_v = $ok_slow"
  echo "bias_ok_fast_end_v = $ok_fast"
  echo "bias_ok_pulse_end_v = $ok_pulse"
  echo "bias_ok_pulse_low_v = $ok_pulse_low"
  echo "iref_pulse_low_ua = $iref_pulse_low"
  echo "off_ua = $off_ua"
  echo "points_slow = $points_slow"
  echo "points_fast = $points_fast"
  echo "points_pulse = $points_pulse"
else
  echo "startup: figures withheld because a measure failed"
end
rusage time
.endc
.end
