hasp-lna noise figure at 2.4 GHz

.include spice/package.spice

* Supply and normal-mode controls
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vdet det_en_src 0 0
rdet det_en_src det_en 1k
vtsw tsw_en_src 0 0
rtsw tsw_en_src tsw_en 1k
vgs gs_en_src 0 0
rgs gs_en_src gs_en 1k

* Source at 290 K, and a load that adds no noise of its own. ngspice 45 takes a resistor's
* thermal noise at its temp parameter plus 300.15 K, so temp=-10.15 puts the source at 290 K
* at every circuit temperature; the thru case of the noise tests guards this.
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50 temp=-10.15
rload rf_out 0 50 noisy=0

rdp det_p 0 10meg
rdn det_n 0 10meg
cok bias_ok 0 5f

xdut rf_in rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd 0 hasp_lna_pkg

.control
noise v(rf_out) vsrc lin 1 2.4e9 2.4e9
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
