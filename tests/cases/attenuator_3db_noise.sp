matched 3 dB pi attenuator, noise at the input
.param temp_c = 17
.temp {temp_c}

* 50 ohm source at the circuit temperature
vsrc src 0 dc 0 ac 1
rs src in 50

* pi section for a power ratio of exactly 2
rshunt1 in 0 291.421356
rseries in out 17.677670
rshunt2 out 0 291.421356

* the load is noiseless because a noise figure counts only the source and the two-port
rload out 0 50 noisy=0

.control
set num_threads=1
noise v(out) vsrc lin 1 2.44g 2.44g
setplot noise1
wrdata noise_in.txt inoise_spectrum
.endc
.end
