ennead-front small-signal gain of the configuration's core at 2.44 GHz, beside the schematic sweep

.include corner.spice
.include netlist.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

vsrc src 0 dc 0 ac 1
rsource src rf_in 50
rload rf_out 0 50

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let gain = db(2*v(rf_out))
print gain
.endc
.end
