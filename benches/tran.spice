ennead-front whole circuit: en rises, then a -30 dBm tone at 2.44 GHz

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

* en low for 20 ns, then a 1 ns edge
ven en_drive 0 pwl(0 0 20n 0 21n {vdd})
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

* -30 dBm available from 50 ohm, 20 mV peak emf
.param freq=2.44g
vsrc src 0 dc 0 sin(0 20m {freq})
rsource src rf_in 50
rload rf_out 0 50

.include $ROOT/cells/lna_top.spice

* quadrature products for the fundamental
bsupply supply_ma 0 v = -1e3*i(vvcc)
bpower power 0 v = -1e3*i(vvcc)*v(vcc)

bq1 vce_q1 0 v = v(xcore.sense) - v(core_emit)

* supply current through a 2 ns low-pass, so the tone's ripple does not cross the settling level
bfilter 0 supply_lp i = -1e3*i(vvcc)
rfilter supply_lp 0 1
cfilter supply_lp 0 2n
bout_i out_i 0 v = v(rf_out)*cos(2*pi*freq*time)
bout_q out_q 0 v = v(rf_out)*sin(2*pi*freq*time)

.control
set num_threads=1
option method=gear
* the default sparse solver can stall for the whole time-out on the en-low point of the
* extracted core, with every hbt at zero current; klu does not
option klu
save vce_q1 v(iref) supply_ma supply_lp power out_i out_q v(rf_out)
tran 10p 300n 0 10p

* whole cycles in the settled window
let cycles = 244
let t_stop = 300e-9
let t_start = t_stop - cycles/2.44e9
meas tran sum_i integ out_i from=$&t_start to=$&t_stop
meas tran sum_q integ out_q from=$&t_start to=$&t_stop
let amplitude = 2*sqrt(sum_i^2 + sum_q^2)/(t_stop - t_start)
let gain = 20*log10(amplitude/10m)
echo gain_db = $&gain

meas tran supply_on_ma avg supply_ma from=$&t_start to=$&t_stop
meas tran power_mw avg power from=$&t_start to=$&t_stop

* bias under the tone, for headroom at the cold corners
meas tran vce_q1_v avg vce_q1 from=$&t_start to=$&t_stop
meas tran iref_pin_v avg v(iref) from=$&t_start to=$&t_stop

* settled when the supply current last crosses 98% of its final value
let level = 0.98*supply_on_ma
meas tran t_settle when v(supply_lp)=$&level cross=last
let settle = (t_settle - 21e-9)*1e9
echo settle_ns = $&settle
.endc
.end
