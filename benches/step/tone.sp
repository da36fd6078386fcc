hasp-lna gain step of a tone through lna_ctrl, from receive to low gain

.include step_inputs.spice
.include spice/package_top.spice

* Control logic, compiled by make from rtl/lna_ctrl.sv and copied into the run folder
.model lna_ctrl_logic d_cosim simulation="ivlng" sim_args=["./lna_ctrl"]

* Supply ramp from 0 V
vsup vdd 0 pwl(0 0 10n 0 1.01u {vdd})

* 32 MHz clock once the supply is up, as a clipped sine, and rst_n released once vdd is in range
vclk clk_src 0 sin({vdd/2} {vdd/2} 32meg 1.01u 0 -90)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 1.1u 0 1.101u {vdd})
rrst rst_src rst_n 1k

* Receive mode (01) from power-up, and low gain (11) from switch_time. The edge falls mid-way
* between two clock edges.
.param switch_time=5.0u
vmode1 mode1_src 0 pwl(0 0 {switch_time} 0 {switch_time+100p} {vdd})
rmode1 mode1_src mode1 1k
vmode0 mode0_src 0 pwl(0 0 10n 0 1.01u {vdd})
rmode0 mode0_src mode0 1k

* Tone of 20 mV EMF (-30 dBm available) from 4.96 us, well after ready. The step control
* resolves it only from then on.
vtone tone 0 sin(0 20m 2.4g 4.96u)
rsrc tone rf_in 50
rload rf_out 0 50

rdp det_p 0 10meg
rdn det_n 0 10meg
cready ready 0 3p

xdut rf_in rf_out det_p det_n clk rst_n mode1 mode0 ready vdd 0 hasp_lna_top_pkg

* Hold reltol as the function bench does, because gear's damping at 1e-4 reads the gain low
.option reltol=1e-5

.control
* Keep the truncation tolerance of the benches without logic, which ngspice drops from 7 to 1
* once the circuit holds XSPICE devices
set xtrtol=7
save rf_out tone ready xdut.xdie.xanalog.xblock.gs_on
tran 2n 5.25u

* Time ready and the least it reached after rising
meas tran ready_rise when v(ready)=0.6 rise=1
let ready_us = ready_rise * 1e6
echo "ready_us = $&ready_us"
let after = ready_rise + 10n
meas tran ready_least_v min v(ready) from=$&after to=5.25u
echo "ready_least_v = $&ready_least_v"

* Time the gain control inside the die
meas tran gs_on_rise when v(xdut.xdie.xanalog.xblock.gs_on)=0.6 rise=1
let gs_on_us = gs_on_rise * 1e6
echo "gs_on_us = $&gs_on_us"
let stop_us = time[length(time)-1] * 1e6
echo "stop_us = $&stop_us"
let points = length(time)
echo "points = $&points"

* Write the waves on the simulator's own time points for the settling readout
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt rf_out tone
.endc
.end
