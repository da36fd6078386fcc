hasp-lna test mode from power-up through lna_ctrl, detector readings of a tone

.include testmode_inputs.spice
.include spice/package_top.spice

* Control logic, compiled by make from rtl/lna_ctrl.sv and copied into the run folder
.model lna_ctrl_logic d_cosim simulation="ivlng" sim_args=["./lna_ctrl"]

* Tone at rf_in as available power into 50 ohm (tone_dbm, from the bench), so an EMF of 20 mV
* at -30 dBm
.param tone={2*sqrt(2*50*1e-3*pow(10,tone_dbm/10))}
.param start=3.3u

* Test mode with the logic, from a supply ramp of 100 ns
vsupply vdd 0 pwl(0 0 100n {vdd})

* 32 MHz clock as a clipped sine from 100 ns, rst_n released once vdd is in range, and the gain
* test (mode 10) from power-up
vclk clk_src 0 sin({vdd/2} {vdd/2} 32meg 100n 0 -90)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_src rst_n 1k
vmode1 mode1_src 0 pwl(0 0 100n {vdd})
rmode1 mode1_src mode1 1k
vmode0 mode0_src 0 0
rmode0 mode0_src mode0 1k

* Tone behind 50 ohm and 50 ohm load. The tone is a sine from start, so the step control resolves
* it only over the last 50 ns.
vtone tone_src 0 sin(0 {tone} 2.4g {start})
rtone tone_src rf_in 50
rload rf_out 0 50

xdut rf_in rf_out det_p det_n clk rst_n mode1 mode0 ready vdd 0 hasp_lna_top_pkg

* Voltmeter with its pin and probe capacitance, and the tester's input on ready
cmeter_p det_p 0 3p
cmeter_n det_n 0 3p
rmeter_p det_p 0 10meg
rmeter_n det_n 0 10meg
cready ready 0 3p

.control
* Test mode from power-up, tone from 3.3 us to 3.35 us once ready is up. Keep the truncation
* tolerance of the benches without logic, which ngspice drops from 7 to 1 once the circuit holds
* XSPICE devices.
set xtrtol=7
tran 1n 3.35u 0 2n
meas tran ready_rise when v(ready)=0.6 rise=1
let ready_us = ready_rise * 1e6
let diff = v(det_p) - v(det_n)
meas tran off_v avg diff from=3.2u to=3.3u
meas tran on_v avg diff from=3.34u to=3.35u

* Take the 2.4 GHz component at rf_out over the last 24 periods
let phase = 2*pi*2.4e9*time
let out_cos = v(rf_out)*cos(phase)
let out_sin = v(rf_out)*sin(phase)
meas tran out_cos_int integ out_cos from=3.34u to=3.35u
meas tran out_sin_int integ out_sin from=3.34u to=3.35u
let out_amp = 2*sqrt(out_cos_int^2 + out_sin_int^2)/10n
let pout_dbm = 10*log10(out_amp^2/(2*50)/1e-3)

* Take the available power of the tone from its EMF
let emf = v(tone_src)
let emf_cos = emf*cos(phase)
let emf_sin = emf*sin(phase)
meas tran emf_cos_int integ emf_cos from=3.34u to=3.35u
meas tran emf_sin_int integ emf_sin from=3.34u to=3.35u
let emf_amp = 2*sqrt(emf_cos_int^2 + emf_sin_int^2)/10n
let tone_dbm = 10*log10(emf_amp^2/(8*50)/1e-3)

* Report
let det_off_mv = off_v*1e3
let det_on_mv = on_v*1e3
let det_diff_mv = det_on_mv - det_off_mv
let points = length(time)
let stop_us = time[length(time)-1] * 1e6
echo "ready_us = $&ready_us"
echo "tone_dbm = $&tone_dbm"
echo "det_off_mv = $&det_off_mv"
echo "det_on_mv = $&det_on_mv"
echo "det_diff_mv = $&det_diff_mv"
echo "pout_dbm = $&pout_dbm"
echo "points = $&points"
echo "stop_us = $&stop_us"
.endc
.end
