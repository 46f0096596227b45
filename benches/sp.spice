ennead-front s-parameters in band

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

* enable held high through its driver's resistance
ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

* 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.include $ROOT/cells/lna_top.spice

.control
set num_threads=1
sp lin 35 2.40g 2.4835g
let s11db = db(s_1_1)
let s21db = db(s_2_1)
let s22db = db(s_2_2)
meas sp s11_db max s11db from=2.40g to=2.4835g
meas sp s21_db find s21db at=2.44g
meas sp s22_db max s22db from=2.40g to=2.4835g

* low gain
alter vgain dc=0
op
let supply_low = -1e3*i(vvcc)
echo supply_low_ma = $&supply_low
sp lin 35 2.40g 2.4835g
let s11lowdb = db(s_1_1)
let s21lowdb = db(s_2_1)
meas sp s11_low_db max s11lowdb from=2.40g to=2.4835g
meas sp s21_low_db find s21lowdb at=2.44g
* s21_db was measured in the first sweep's plot, sp1
let gain_step = sp1.s21_db - s21_low_db
echo gain_step_db = $&gain_step
.endc
.end
