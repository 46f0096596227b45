known loop, inverting gain of 2 behind 100 ohm into 300 ohm and 1 pF, T = 1.5/(1 + jw 75 ohm 1 pF)

edrive drive 0 fb_secondary 0 -2
rout drive fb_drive 100
rl fb_secondary 0 300
cl fb_secondary 0 1p

* probes and analysis exactly as in benches/loop.spice
vprobe fb_secondary fb_drive dc 0 ac 1
iprobe 0 fb_drive dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

ac dec 50 0.1g 20g
wrdata loop_voltage.txt v(fb_drive) v(fb_secondary)

alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 50 0.1g 20g
wrdata loop_current.txt i(vprobe)
.endc
.end
