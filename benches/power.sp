hasp-lna supply power in normal mode

.include spice/package.spice

* Supply ramp from 0 V, en once the supply is up
vsup vdd 0 pwl(0 0 10n 0 1.01u {vdd})
ven en_src 0 pwl(0 0 1.1u 0 1.1001u {vdd})
ren en_src en 1k
vdet det_en_src 0 0
rdet det_en_src det_en 1k
vtsw tsw_en_src 0 0
rtsw tsw_en_src tsw_en 1k
vgs gs_en_src 0 0
rgs gs_en_src gs_en 1k

* Quiet 50 ohm source and load
rsrc rf_in 0 50
rload rf_out 0 50

rdp det_p 0 10meg
rdn det_n 0 10meg
cok bias_ok 0 5f

xdut rf_in rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd 0 hasp_lna_pkg

.control
save vdd vsup#branch bias_ok
tran 5n 5u

* Average over the last microsecond, well after the bias has settled
meas tran supply_a avg vsup#branch from=4u to=5u
meas tran supply_v avg v(vdd) from=4u to=5u
let supply_mw = -supply_a * supply_v * 1e3
echo "supply_mw = $&supply_mw"
meas tran bias_ok_end find v(bias_ok) at=5u
echo "bias_ok_end_v = $&bias_ok_end"
let points = length(time)
echo "points = $&points"
.endc
.end
