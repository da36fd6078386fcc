* hasp-lna analog top

.subckt hasp_lna rf_in rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd vss vss_src

* Coils, re-centred with Cext on the extracted core and the whole package at the four corners (make
* recentre). The source coil returns through a pad and two bond wires of its own, because the paddle's
* down-bonds also carry the tap's return and held S12 near -22 dB. The two coupled source bonds give
* most of the degeneration, so Ls itself is short.
xlg rf_in g coil l=6.5n q=8
xls s vss_src coil l=0.15n q=5
xld vdd d coil l=6n q=6

* Die level, the block without its coils
xblock g s d rf_out det_p det_n en det_en tsw_en gs_en bias_ok vdd vss hasp_lna_die
.ends hasp_lna
