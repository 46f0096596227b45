ennead-front beta-helper mirror: supply current after a +5% step of iref

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

* en low for 20 ns, then a 1 ns edge
ven en_drive 0 pwl(0 0 20n 0 21n {vdd})
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

* 25 uA more into iref from 600 ns, with a 1 ns edge
vstep step_drive 0 pwl(0 0 600n 0 601n 1)
gstep rail iref step_drive 0 25u

vsrc src 0 dc 0
rsource src rf_in 50
rload rf_out 0 50

.include $ROOT/cells/lna_top.spice

bsupply supply_ma 0 v = -1e3*i(vvcc)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear
* the default sparse solver can stall for the whole time-out on the en-low point of the
* extracted core, with every hbt at zero current; klu does not
option klu
save supply_ma step_drive v(iref)
tran 0.2n 1u 0 0.2n
wrdata mirror_step.txt supply_ma v(step_drive) v(iref)
.endc
.end
