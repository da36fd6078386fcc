rf_detector alone, response to a 45 mV tone at 2.4 GHz

* Supply, enable and idet rise together from 0 V, as the controls do in the test mode bench
vsupply vdd 0 pwl(0 0 100n {vdd})
ven en_drive 0 pwl(0 0 100n {vdd})
ren en_drive en 1k
cen en 0 1p
iidet vdd idet pwl(0 0 100n 20u)

* Tone of 45 mV amplitude behind 50 ohm, the level at rf_out for -30 dBm at rf_in with 13 dB of gain.
* It starts at 3 us, so the step control resolves it only over the last 60 ns. vb charges C2, and C1
* through R3, from about 30 kohm, which takes 3 us to settle within a microvolt
vtone tone 0 sin(0 45m 2.4g 3u)
rsource tone rf 50

xdut rf det_p det_n idet en vdd 0 rf_detector

* Voltmeter with its pin and probe capacitance
cmeter_p det_p 0 3p
cmeter_n det_n 0 3p
rmeter_p det_p 0 10meg
rmeter_n det_n 0 10meg

* Tighten reltol, because gear's numerical damping at 1e-4 shrinks a tone that only the step control resolves
.option reltol=1e-5

.control
save det_p det_n
tran 1n 3.06u 0 2n

* Read the tone off over 100 ns before it starts, and on over its last 24 periods
let diff = v(det_p) - v(det_n)
meas tran off_v avg diff from=2.9u to=3u
meas tran on_v avg diff from=3.05u to=3.06u
let det_off_mv = off_v*1e3
let det_on_mv = on_v*1e3
let det_diff_mv = det_on_mv - det_off_mv
let points = length(time)

* Report only if the transient ran to its end
let stop_time = time[length(time)-1]
if stop_time < 3.0599e-6
  echo "rf_detector_tone: the transient stopped at $&stop_time s, no readings"
else
  echo "det_off_mv = $&det_off_mv"
  echo "det_on_mv = $&det_on_mv"
  echo "det_diff_mv = $&det_diff_mv"
  echo "points = $&points"
end
.endc
.end
