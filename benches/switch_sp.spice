ennead-front gain switch alone between 50 ohm ports, with its routes and lumped inductors

.include $ROOT/cells/gain_switch.spice
.include $ROOT/cells/gain_switch_routes.spice
.include $ROOT/cells/gain_switch_inductors.spice

vvcc vcc 0 {vdd}
ven en 0 {vdd}
vgain gain 0 {vdd}

* 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

xswitch switch_rf_in switch_rf_out vcc gnd en gain en_core switch_shunt_top switch_match_foot switch_shunt_foot gain_switch
xroutes rf_in rf_out shunt_top match_foot shunt_foot switch_rf_in switch_rf_out switch_shunt_top switch_match_foot switch_shunt_foot gain_switch_routes
xinductors shunt_top match_foot shunt_foot gain_switch_inductors

.control
set num_threads=1

* high gain: both switches off
sp lin 35 2.40g 2.4835g
let isolationdb = -db(s_2_1)
meas sp bypass_isolation_db find isolationdb at=2.44g

* low gain: bypass and shunt switch on
alter vgain dc=0
sp lin 35 2.40g 2.4835g
let lossdb = -db(s_2_1)
meas sp bypass_loss_db find lossdb at=2.44g
.endc
.end
