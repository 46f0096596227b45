ennead-front s-parameters from 0.1 to 20 GHz for the datasheet

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.include $ROOT/cells/lna_top.spice

* 87 points a decade gives about 200 points over the span
.control
set num_threads=1
sp dec 87 0.1g 20g
let Rbase = 50
wrs2p sparameters.s2p
let s21db = db(s_2_1)
meas sp s21_db find s21db at=2.44g
.endc
.end
