matched 6 dB tee attenuator, noise at the input
.param temp_c = 17
.temp {temp_c}

* 50 ohm source at the circuit temperature
vsrc src 0 dc 0 ac 1
rs src in 50

* tee section for a power ratio of exactly 4
rseries1 in mid 16.666667
rshunt mid 0 66.666667
rseries2 mid out 16.666667

* the load is noiseless because a noise figure counts only the source and the two-port
rload out 0 50 noisy=0

.control
set num_threads=1
noise v(out) vsrc lin 3 2.40g 2.48g
setplot noise1
wrdata noise_in.txt inoise_spectrum
.endc
.end
