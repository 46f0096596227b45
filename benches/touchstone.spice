ennead-front two-port from 0.1 to 20 GHz in both modes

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
let Rbase = 50

* 20 MHz steps, so 2.44 GHz is the 118th point
sp lin 996 0.1g 20g
let s21db = db(s_2_1)
meas sp s21_high_db find s21db at=2.44g
wrs2p touchstone_high.s2p

* low gain
alter vgain dc=0
sp lin 996 0.1g 20g
let s21lowdb = db(s_2_1)
meas sp s21_low_db find s21lowdb at=2.44g
wrs2p touchstone_low.s2p
.endc
.end
