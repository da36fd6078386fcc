hasp-lna two tones or one tone at rf_in, in receive or low gain, for IIP3 and compression

.include spice/package.spice

* Tone levels as available power a tone into 50 ohm, second tone off for compression
.param tone_dbm=-40
.param second=1
.param low=0
.param emf={2*sqrt(2*50*1e-3*pow(10,tone_dbm/10))}
.param start=2.975u
.param ramp=5n

* Supply ramp from 0 V, en once the supply is up, gs_en with the supply in low gain (low=1)
vsup vdd 0 pwl(0 0 10n 0 1.01u {vdd})
ven en_src 0 pwl(0 0 1.1u 0 1.1001u {vdd})
ren en_src en 1k
vdet det_en_src 0 0
rdet det_en_src det_en 1k
vtsw tsw_en_src 0 0
rtsw tsw_en_src tsw_en 1k
vgs gs_en_src 0 pwl(0 0 10n 0 1.01u {low*vdd})
rgs gs_en_src gs_en 1k

* Two sine sources in series behind 50 ohm from 2.975 us, each raised over 5 ns to its full amplitude
* 20 ns before the window. A sine switched on at full amplitude stopped the low-gain runs from -7 dBm
* at its start with 'timestep too small' on the rf_in pad.
btone1 tone1 0 v={emf}*sin(2*pi*2.43e9*(time-{start}))*min(1, max(0, (time-{start})/{ramp}))
btone2 tone tone1 v={emf*second}*sin(2*pi*2.45e9*(time-{start}))*min(1, max(0, (time-{start})/{ramp}))
rsrc tone rf_in 50
rload rf_out 0 50

rdp det_p 0 10meg
rdn det_n 0 10meg
cok bias_ok 0 5f

xdut rf_in rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd 0 hasp_lna_pkg

* Keep the truncation error well under the third-order products of the weakest tone. A vntol of
* 1e-9 stopped the start at 3 ps with the steering cascode in place, so it is 1e-7 (0.1 uV, 30
* times below the weakest product).
.option reltol=1e-6 abstol=1e-14 vntol=1e-7

.control
save rf_out tone
tran 2n 3.05u

* Fourier components over the last 50 ns, a whole number of periods of every product
let window = 50e-9
let t_stop = 3.05e-6
let t_start = t_stop - window
let f1 = 2.43e9
let f2 = 2.45e9
let phase1 = 2*pi*f1*time
let phase2 = 2*pi*f2*time
let phase3 = 2*pi*(2*f1 - f2)*time
let phase4 = 2*pi*(2*f2 - f1)*time
let ci = v(tone)*cos(phase1)
let si = v(tone)*sin(phase1)
meas tran cii integ ci from=$&t_start to=$&t_stop
meas tran sii integ si from=$&t_start to=$&t_stop
let emf1 = 2*sqrt(cii^2 + sii^2)/window
let c1 = v(rf_out)*cos(phase1)
let s1 = v(rf_out)*sin(phase1)
let c2 = v(rf_out)*cos(phase2)
let s2 = v(rf_out)*sin(phase2)
let c3 = v(rf_out)*cos(phase3)
let s3 = v(rf_out)*sin(phase3)
let c4 = v(rf_out)*cos(phase4)
let s4 = v(rf_out)*sin(phase4)
meas tran c1i integ c1 from=$&t_start to=$&t_stop
meas tran s1i integ s1 from=$&t_start to=$&t_stop
meas tran c2i integ c2 from=$&t_start to=$&t_stop
meas tran s2i integ s2 from=$&t_start to=$&t_stop
meas tran c3i integ c3 from=$&t_start to=$&t_stop
meas tran s3i integ s3 from=$&t_start to=$&t_stop
meas tran c4i integ c4 from=$&t_start to=$&t_stop
meas tran s4i integ s4 from=$&t_start to=$&t_stop
let a1 = 2*sqrt(c1i^2 + s1i^2)/window
let a2 = 2*sqrt(c2i^2 + s2i^2)/window
let a3 = 2*sqrt(c3i^2 + s3i^2)/window
let a4 = 2*sqrt(c4i^2 + s4i^2)/window

* Output powers into the 50 ohm load
let p1_dbm = 10*log10(a1^2/100/1e-3)
let p2_dbm = 10*log10(a2^2/100/1e-3)
let p3_dbm = 10*log10(a3^2/100/1e-3 + 1e-30)
let p4_dbm = 10*log10(a4^2/100/1e-3 + 1e-30)
let tone_dbm = 10*log10(emf1^2/(8*50)/1e-3)
let gain_db = p1_dbm - tone_dbm
let points = length(time)
let stop_us = time[length(time)-1] * 1e6
echo "tone_dbm = $&tone_dbm"
echo "fund1_dbm = $&p1_dbm"
echo "fund2_dbm = $&p2_dbm"
echo "im3_low_dbm = $&p3_dbm"
echo "im3_high_dbm = $&p4_dbm"
echo "gain_db = $&gain_db"
echo "points = $&points"
echo "stop_us = $&stop_us"
.endc
.end
