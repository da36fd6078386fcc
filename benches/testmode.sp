hasp-lna test mode, gain read through the detector

.include spice/package.spice

* Tone at rf_in as available power into 50 ohm, so an EMF of 20 mV at -30 dBm
.param tone_dbm=-30
.param tone={2*sqrt(2*50*1e-3*pow(10,tone_dbm/10))}
.param start=3u

* Supply and controls. In the transient the controls are strapped high with the supply,
* so they have no edges of their own, and in .sp they hold normal mode
vsupply vdd 0 dc {vdd} pwl(0 0 100n {vdd})
ven en_drive 0 dc {vdd} pwl(0 0 100n {vdd})
vdet_en det_en_drive 0 dc 0 pwl(0 0 100n {vdd})
vtsw_en tsw_en_drive 0 dc 0 pwl(0 0 100n {vdd})
ren en_drive en 1k
rdet_en det_en_drive det_en 1k
rtsw_en tsw_en_drive tsw_en 1k

* RF ports of 50 ohm. The tone is a sine from start, so the step control resolves it only over
* the last 50 ns. A PWL tone stalled gear integration with 'timestep too small' at its vertices
* once the test switch was on.
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50 sin(0 {tone} 2.4g {start})
vport2 rf_out 0 dc 0 portnum 2 z0 50

xdut rf_in rf_out det_p det_n en det_en tsw_en bias_ok vdd 0 hasp_lna_pkg

* Voltmeter with its pin and probe capacitance, and the tester's input on bias_ok
cmeter_p det_p 0 3p
cmeter_n det_n 0 3p
rmeter_p det_p 0 10meg
rmeter_n det_n 0 10meg
cbias_ok bias_ok 0 3p

* Board and driver capacitance on the control pins. Without it, the bare node between
* 1 kohm and the bond wire stalled a transient with 'timestep too small'
cen en 0 1p
cdet_en det_en 0 1p
ctsw_en tsw_en 0 1p

* Tighten reltol, because gear's numerical damping at 1e-4 takes tenths of a dB off a tone
* that the step control alone resolves
.option reltol=1e-5

.control
* Normal-mode gain
sp lin 1 2.4g 2.4g
let s21_sp_db = db(s_2_1)
echo "s21_sp_db = $&s21_sp_db"

* Keep the gain as a string, because the vector stays behind in the .sp plot
set s21_sp_value = "$&s21_sp_db"

* Test mode from power-up, tone from 3 us to 3.05 us
tran 1n 3.05u 0 2n
let diff = v(det_p) - v(det_n)
meas tran off_v avg diff from=2.9u to=3u
meas tran on_v avg diff from=3.04u to=3.05u

* Take the 2.4 GHz component at rf_out over the last 24 periods
let phase = 2*pi*2.4e9*time
let out_cos = v(rf_out)*cos(phase)
let out_sin = v(rf_out)*sin(phase)
meas tran out_cos_int integ out_cos from=3.04u to=3.05u
meas tran out_sin_int integ out_sin from=3.04u to=3.05u
let out_amp = 2*sqrt(out_cos_int^2 + out_sin_int^2)/10n
let pout_dbm = 10*log10(out_amp^2/(2*50)/1e-3)

* Take the available power of the tone from the port's EMF, v(rf_in) - 50 i(vport1)
let emf = v(rf_in) - 50*i(vport1)
let emf_cos = emf*cos(phase)
let emf_sin = emf*sin(phase)
meas tran emf_cos_int integ emf_cos from=3.04u to=3.05u
meas tran emf_sin_int integ emf_sin from=3.04u to=3.05u
let emf_amp = 2*sqrt(emf_cos_int^2 + emf_sin_int^2)/10n
let tone_dbm = 10*log10(emf_amp^2/(8*50)/1e-3)

* Report
let det_off_mv = off_v*1e3
let det_on_mv = on_v*1e3
let det_diff_mv = det_on_mv - det_off_mv
let points = length(time)
echo "tone_dbm = $&tone_dbm"
echo "det_off_mv = $&det_off_mv"
echo "det_on_mv = $&det_on_mv"
echo "det_diff_mv = $&det_diff_mv"
echo "pout_dbm = $&pout_dbm"
echo "points = $&points"

* Write the readings for the readout, closed by an end line, only if the transient ran to its end
let stop_time = time[length(time)-1]
if stop_time < 3.0499e-6
  echo "testmode: the transient stopped at $&stop_time s, no readings written"
else
  echo "s21_sp_db = $s21_sp_value" > testmode.txt
  echo "tone_dbm = $&tone_dbm" >> testmode.txt
  echo "det_off_mv = $&det_off_mv" >> testmode.txt
  echo "det_on_mv = $&det_on_mv" >> testmode.txt
  echo "pout_dbm = $&pout_dbm" >> testmode.txt
  echo "points = $&points" >> testmode.txt
  echo "end" >> testmode.txt
end
.endc
.end
