hasp-lna whole circuit with its control logic, from power-up to a -30 dBm tone in receive mode

.include spice/package_top.spice

* Control logic, compiled by make from rtl/lna_ctrl.sv
.model lna_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lna_ctrl"]

* Supply ramp from 0 V
vsup vdd 0 pwl(0 0 10n 0 1.01u {vdd})

* 32 MHz clock once the supply is up, as the clipped sine of a crystal oscillator. The bond wire
* and the pad capacitance ring near 20 GHz with little loss, so a clock with sharp corners kept
* ngspice at 700 steps an edge.
vclk clk_src 0 sin({vdd/2} {vdd/2} 32meg 1.01u 0 -90)
rclk clk_src clk 1k

* rst_n released 90 ns after vdd reaches its range
vrst rst_src 0 pwl(0 0 1.1u 0 1.101u {vdd})
rrst rst_src rst_n 1k

* Receive mode (01) from power-up
vmode1 mode1_src 0 0
rmode1 mode1_src mode1 1k
vmode0 mode0_src 0 pwl(0 0 10n 0 1.01u {vdd})
rmode0 mode0_src mode0 1k

* Tone of 20 mV EMF (-30 dBm available) from 5 us, a sine so that the step control resolves it
* only over the last 30 ns
vtone tone 0 sin(0 20m 2.4g 5u)
rsrc tone rf_in 50
rload rf_out 0 50

rdp det_p 0 10meg
rdn det_n 0 10meg
cready ready 0 3p

xdut rf_in rf_out det_p det_n clk rst_n mode1 mode0 ready vdd 0 hasp_lna_top_pkg

* Fourier products at 2.4 GHz for the gain
.param w0 = {2*3.14159265358979*2.4e9}
bout_c out_c 0 v = v(rf_out) * cos(w0 * time)
bout_s out_s 0 v = v(rf_out) * sin(w0 * time)
bin_c in_c 0 v = v(tone) * cos(w0 * time)
bin_s in_s 0 v = v(tone) * sin(w0 * time)

* Tighten reltol, because gear's numerical damping at 1e-4 read the gain 0.15 dB low against
* a run held to 5 ps steps
.option reltol=1e-5

.control
* Keep the truncation tolerance of the benches without logic, which ngspice drops from 7 to 1
* once the circuit holds XSPICE devices
set xtrtol=7
save rf_out tone ready xdut.xdie.bias_ok out_c out_s in_c in_s l.xdut.xdie.xanalog.xld.l1#branch
tran 2n 5.03u

* Time bias_ok and ready
meas tran bias_ok_rise when v(xdut.xdie.bias_ok)=0.6 rise=1
meas tran ready_rise when v(ready)=0.6 rise=1
let bias_ok_us = bias_ok_rise * 1e6
let ready_us = ready_rise * 1e6
echo "bias_ok_us = $&bias_ok_us"
echo "ready_us = $&ready_us"

* Compare the core current at ready with its value settled, just before the tone
let core_ma = l.xdut.xdie.xanalog.xld.l1#branch * 1e3
meas tran core_ready_ma find core_ma at=$&ready_rise
meas tran core_settled_ma avg core_ma from=4.8u to=4.99u
let core_settling_pct = 100 * (core_ready_ma - core_settled_ma) / core_settled_ma
echo "core_ready_ma = $&core_ready_ma"
echo "core_settled_ma = $&core_settled_ma"
echo "core_settling_pct = $&core_settling_pct"

* Take the tone over its last 36 periods
let t_stop = 5.03e-6
let t_start = t_stop - 36 / 2.4e9
meas tran oc integ v(out_c) from=$&t_start to=$&t_stop
meas tran os integ v(out_s) from=$&t_start to=$&t_stop
meas tran ic integ v(in_c) from=$&t_start to=$&t_stop
meas tran is integ v(in_s) from=$&t_start to=$&t_stop
let out_amp = sqrt(oc^2 + os^2)
let in_amp = sqrt(ic^2 + is^2)
let gain_db = 20 * log10(2 * out_amp / in_amp)

* Refuse the gain unless ready rose before the tone with the core within 1% of its settled current
if ready_rise > 5e-6
  echo "ready rose after the tone started"
  let gain_db = -999
end
if abs(core_settling_pct) > 1
  echo "the core current was not within 1% of its settled value when ready rose"
  let gain_db = -999
end
echo "gain_db = $&gain_db"
let points = length(time)
echo "points = $&points"
.endc
.end
