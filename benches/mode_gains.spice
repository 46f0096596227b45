ennead-front S21 at 2.44 GHz in both modes, for the distance between two netlists

.include corner.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* the circuit after the sources: the extracted core's high-gain operating point
* fails its gmin and source steps when the macro comes first
.include circuit.spice

.control
set num_threads=1
sp lin 1 2.44g 2.44g
let high = db(s_2_1)
echo s21_high_db = $&high
alter vgain dc=0
sp lin 1 2.44g 2.44g
let low = db(s_2_1)
echo s21_low_db = $&low
.endc
.end
