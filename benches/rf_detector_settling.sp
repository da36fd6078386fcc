rf_detector alone, settling of its reading under a 45 mV tone held for 2 us

* Supply, enable and idet rise together from 0 V, as in the rf_detector_tone bench
vsupply vdd 0 pwl(0 0 100n {vdd})
ven en_drive 0 pwl(0 0 100n {vdd})
ren en_drive en 1k
cen en 0 1p
iidet vdd idet pwl(0 0 100n 20u)

* Tone of 45 mV amplitude behind 50 ohm from 3 us, once the bias has settled within a microvolt,
* held to 5 us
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
tran 1n 5u 0 2n

* Read the tone off over 100 ns before it starts
let diff = v(det_p) - v(det_n)
meas tran off_v avg diff from=2.9u to=3u

* Read the tone on over the 24 periods (10 ns) that end 50 ns, 100 ns, 200 ns, 500 ns, 1 us and 2 us
* after it starts, the first window being the testmode bench's own
meas tran on_50ns avg diff from=3.04u to=3.05u
meas tran on_100ns avg diff from=3.09u to=3.1u
meas tran on_200ns avg diff from=3.19u to=3.2u
meas tran on_500ns avg diff from=3.49u to=3.5u
meas tran on_1us avg diff from=3.99u to=4u
meas tran on_2us avg diff from=4.99u to=5u

* Report only if the transient ran to its end
let points = length(time)
let stop_time = time[length(time)-1]
if stop_time < 4.9999e-6
  echo "rf_detector_settling: the transient stopped at $&stop_time s, no readings"
else
  let det_off_mv = off_v*1e3
  let det_diff_50ns_mv = on_50ns*1e3 - det_off_mv
  let det_diff_100ns_mv = on_100ns*1e3 - det_off_mv
  let det_diff_200ns_mv = on_200ns*1e3 - det_off_mv
  let det_diff_500ns_mv = on_500ns*1e3 - det_off_mv
  let det_diff_1us_mv = on_1us*1e3 - det_off_mv
  let det_diff_2us_mv = on_2us*1e3 - det_off_mv
  echo "det_off_mv = $&det_off_mv"
  echo "det_diff_50ns_mv = $&det_diff_50ns_mv"
  echo "det_diff_100ns_mv = $&det_diff_100ns_mv"
  echo "det_diff_200ns_mv = $&det_diff_200ns_mv"
  echo "det_diff_500ns_mv = $&det_diff_500ns_mv"
  echo "det_diff_1us_mv = $&det_diff_1us_mv"
  echo "det_diff_2us_mv = $&det_diff_2us_mv"
  echo "points = $&points"
end
.endc
.end
