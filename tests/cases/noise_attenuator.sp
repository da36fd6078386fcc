Matched 3.01 dB tee attenuator between a 290 K source and a noiseless load

* Set the source to 290 K at every circuit temperature. ngspice 45 takes a resistor's thermal
* noise at its temp parameter plus 300.15 K, so temp=16.85 would give 317 K and temp=-10.15 gives 290 K.
vsrc src 0 dc 0 ac 1
rsrc src in 50 temp=-10.15
r1 in mid 8.578643763
r2 mid 0 141.4213562
r3 mid out 8.578643763
rload out 0 50 noisy=0

* Pad at 290 K
.temp 16.85

.control
noise v(out) vsrc lin 1 2.4e9 2.4e9
wrdata noise_spectrum.txt inoise_spectrum

* Repeat with the pad at 125 C
option temp=125
noise v(out) vsrc lin 1 2.4e9 2.4e9
wrdata noise_spectrum_hot.txt inoise_spectrum
.endc
.end
