ennead-front tfd loop return ratio by double injection at the secondary

.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/tfd_transformer.spice
.include $ROOT/cells/tank_inductor.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k

vsrc src 0 dc 0
rsource src rf_in 50
rload rf_out 0 50

* the core's fb drives fb_core, the secondary hangs on fb_secondary
xcore rf_in rf_out vcc 0 iref en emit fb_core tank vsw lna_core
xtransformer emit fb_secondary 0 tfd_transformer
xltank tank vsw tank_inductor

* bench-only probes in the broken fb wire
vprobe fb_secondary fb_core dc 0 ac 1
iprobe 0 fb_core dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

ac dec 50 0.1g 20g
wrdata loop_voltage.txt v(fb_core) v(fb_secondary)

alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 50 0.1g 20g
wrdata loop_current.txt i(vprobe)
.endc
.end
