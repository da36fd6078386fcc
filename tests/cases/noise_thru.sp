Thru from a 290 K source to a noiseless load

* Set the source to 290 K at every circuit temperature. ngspice 45 takes a resistor's thermal
* noise at its temp parameter plus 300.15 K, so temp=16.85 would give 317 K and temp=-10.15 gives 290 K.
vsrc src 0 dc 0 ac 1
rsrc src out 50 temp=-10.15
rload out 0 50 noisy=0

.control
noise v(out) vsrc lin 1 2.4e9 2.4e9
wrdata noise_spectrum.txt inoise_spectrum

* Repeat cold and hot, where the source must stay at 290 K
option temp=-40
noise v(out) vsrc lin 1 2.4e9 2.4e9
wrdata noise_spectrum_cold.txt inoise_spectrum
option temp=125
noise v(out) vsrc lin 1 2.4e9 2.4e9
wrdata noise_spectrum_hot.txt inoise_spectrum
.endc
.end
