hasp-lna whole circuit from power-up with a -30 dBm tone

.include spice/package.spice

* Supply ramp from 0 V
vsup vdd 0 pwl(0 0 10n 0 1.01u {vdd})

* Controls through 1 kohm with 100 ps edges, en once the supply is up
ven en_src 0 pwl(0 0 1.1u 0 1.1001u {vdd})
ren en_src en 1k
vdet det_en_src 0 0
rdet det_en_src det_en 1k
vtsw tsw_en_src 0 0
rtsw tsw_en_src tsw_en 1k

* Tone of 20 mV EMF (-30 dBm available) from 3 us, a sine so that the step control resolves it
* only over the last 30 ns
vtone tone 0 sin(0 20m 2.4g 3u)
rsrc tone rf_in 50
rload rf_out 0 50

rdp det_p 0 10meg
rdn det_n 0 10meg
cok bias_ok 0 5f

xdut rf_in rf_out det_p det_n en det_en tsw_en bias_ok vdd 0 hasp_lna_pkg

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
save rf_out tone bias_ok out_c out_s in_c in_s vsup#branch
tran 2n 3.03u

* Time the bias-good flag against the tone
meas tran bias_ok_rise when v(bias_ok)=0.6 rise=1
let bias_ok_us = bias_ok_rise * 1e6
echo "bias_ok_us = $&bias_ok_us"

* Take the tone over its last 36 periods
let t_stop = 3.03e-6
let t_start = t_stop - 36 / 2.4e9
meas tran oc integ v(out_c) from=$&t_start to=$&t_stop
meas tran os integ v(out_s) from=$&t_start to=$&t_stop
meas tran ic integ v(in_c) from=$&t_start to=$&t_stop
meas tran is integ v(in_s) from=$&t_start to=$&t_stop
let out_amp = sqrt(oc^2 + os^2)
let in_amp = sqrt(ic^2 + is^2)
let gain_db = 20 * log10(2 * out_amp / in_amp)

* Refuse the gain if the bias was not good before the tone
if bias_ok_rise > 3e-6
  echo "bias_ok rose after the tone started"
  let gain_db = -999
end
echo "gain_db = $&gain_db"
let points = length(time)
echo "points = $&points"
.endc
.end
