ennead-front two-port from 0.1 to 20 GHz for mu

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.include $ROOT/cells/lna_top.spice

.control
set num_threads=1
sp dec 100 0.1g 20g
let Rbase = 50
wrs2p stability.s2p
.endc
.end
