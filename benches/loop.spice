ennead-front tfd loop return ratio by double injection at the secondary

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

vsrc src 0 dc 0
rsource src rf_in 50
rload rf_out 0 50

* the fb route drives fb_drive, the secondary hangs on fb_secondary
.include $ROOT/cells/lna_top_loop.spice

* bench-only probes in the broken fb wire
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
