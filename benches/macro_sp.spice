ennead-front drawn macro, s-parameters in both modes

.include $ROOT/cells/tfd_transformer.spice
.include $ROOT/cells/tank_inductor.spice
.include $ROOT/cells/gain_switch_inductors.spice
.include $ROOT/benches/supplies.spice

* enable and mode held through their drivers' resistance
ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

* 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* the macro after the sources, the lumped windings on its pins
xmacro rf_in rf_out vcc 0 iref en gain emit fb tank vsw shunt_top match_foot shunt_foot lna_macro
xtransformer emit fb 0 tfd_transformer
xltank tank vsw tank_inductor
xinductors shunt_top match_foot shunt_foot gain_switch_inductors

.control
set num_threads=1
sp lin 35 2.40g 2.4835g
let s11db = db(s_1_1)
let s21db = db(s_2_1)
meas sp s11_db max s11db from=2.40g to=2.4835g
meas sp s21_db find s21db at=2.44g

* low gain
alter vgain dc=0
op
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
