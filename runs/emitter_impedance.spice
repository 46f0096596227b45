ennead-front impedance in q1's emitter with the feedback working, tt

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8

.include ../cells/lna_core_wired.spice
.include ../cells/tfd_transformer.spice
.include ../cells/tank_inductor.spice
.include ../benches/supplies.spice

ven en 0 {vdd}
vsrc src 0 dc 0 ac 1
rsource src rf_in 50
rload rf_out 0 50

* the lna top level, opened at the primary to read its current
xcore rf_in rf_out vcc 0 iref en emit fb tank vsw lna_core_wired
vprobe emit emit_primary dc 0
xtransformer emit_primary fb 0 tfd_transformer
xltank tank vsw tank_inductor

.control
set num_threads=1
ac lin 3 2.40g 2.4835g
let ze = v(emit)/i(vprobe)
let zin = 50*v(rf_in)/(v(src) - v(rf_in))
print real(ze) imag(ze) real(zin) imag(zin)
.endc
.end
