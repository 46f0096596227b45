ennead-front impedance in q1's emitter with the feedback working, tt

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8

.include ../cells/lna_wired.spice
.include ../benches/supplies.spice

ven en 0 {vdd}
vsrc src 0 dc 0 ac 1
rsource src rf_in 50
rload rf_out 0 50

* the wired top level; the emitter route feeds the primary alone, so the primary's
* branch current is the route's current
.include ../cells/lna_top_wired.spice

.control
set num_threads=1
ac lin 3 2.40g 2.4835g
let ze = v(core_emit)/i(l.xtransformer.lprimary)
let zin = 50*v(rf_in)/(v(src) - v(rf_in))
print real(ze) imag(ze) real(zin) imag(zin)
.endc
.end
