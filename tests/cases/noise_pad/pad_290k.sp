6 dB pi pad between noiseless 50 ohm ends, at 16.85 C
Vin src 0 dc 0 ac 1
Rsrc src in 50 noisy=0
Rshunt1 in 0 150.476024
Rseries in out 37.351877
Rshunt2 out 0 150.476024
Rload out 0 50 noisy=0
.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin lin 3 3.428e+09 3.436e+09
setplot previous
wrdata noise_band0.txt inoise_spectrum onoise_spectrum
noise v(out) vin lin 3 3.956e+09 3.964e+09
setplot previous
wrdata noise_band1.txt inoise_spectrum onoise_spectrum
noise v(out) vin lin 3 4.484e+09 4.492e+09
setplot previous
wrdata noise_band2.txt inoise_spectrum onoise_spectrum
.endc
.end
