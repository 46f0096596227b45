ennead-front bias in low gain and supply current with en low in both modes, from the settled ends of one transient

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

* the default sparse solver can stall on the extracted core with every hbt at zero current
.option klu method=gear

* en low, high gain from 1 us, low gain from 3 us, en low from 9 us, gain high again from 27 us;
* with en low the gain switch's channels rise through 50 kohm behind up to 17 pF, so each
* en-low state is held for 18 us
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0)
ren en_drive en 1k
vgain gain_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 27u 0 27.001u {vdd})
rgain gain_drive gain 1k

vsrc src 0 dc 0
rsource src rf_in 50
rload rf_out 0 50

.include $ROOT/cells/lna_top.spice

* c-e voltage of every npn13G2, by its collector and emitter nets
bq1 vce_q1 0 v = v(xcore.sense) - v(core_emit)
bq2 vce_q2 0 v = v(core_tank) - v(xcore.xbody.xinput.e2)
bq3 vce_q3 0 v = v(core_vsw) - v(xcore.xbody.xfollower.e3)
bqd vce_qd 0 v = v(xcore.xbody.xfollower.d3)
bq6 vce_q6 0 v = v(core_vsw) - v(xcore.xbody.xbuffer.e6)
bqr vce_qr 0 v = v(xcore.xbody.xmirror.cref) - v(xcore.xbody.xmirror.eref)
bqh vce_qh 0 v = v(core_vsw) - v(xcore.xbody.xmirror.bb)
bvmax vce_all 0 v = max(max(max(v(vce_q1), v(vce_q2)), max(v(vce_q3), v(vce_qd))), max(max(v(vce_q6), v(vce_qr)), v(vce_qh)))
bsupply supply_ua 0 v = -1e6*i(vvcc)

.control
set num_threads=1
save vce_all supply_ua v(en_core)
* from zero charge, as in the op bench, since the en-low operating point can fail
tran 20n 45u uic

* each state read at its end and 1.5 to 2 us before
meas tran vce_low_early_v max vce_all from=6.8u to=7u
meas tran vce_low_end_v max vce_all from=8.8u to=9u
meas tran supply_low_early_ua avg supply_ua from=6.5u to=7u
meas tran supply_low_end_ua avg supply_ua from=8.5u to=9u
meas tran idd_off_low_early_ua avg supply_ua from=24.5u to=25u
meas tran idd_off_low_end_ua avg supply_ua from=26.5u to=27u
meas tran idd_off_high_early_ua avg supply_ua from=42.5u to=43u
meas tran idd_off_high_end_ua avg supply_ua from=44.5u to=45u
meas tran en_core_low_v avg v(en_core) from=8.5u to=9u

* figures only from states that have settled to 10 mV and 1 nA
let vce_drift = abs(vce_low_end_v - vce_low_early_v)
let supply_drift = abs(supply_low_end_ua - supply_low_early_ua)
let off_low_drift = abs(idd_off_low_end_ua - idd_off_low_early_ua)
let off_high_drift = abs(idd_off_high_end_ua - idd_off_high_early_ua)
if vce_drift > 0.01 | supply_drift > 0.001
  echo low gain with en high has not settled
else
  let supply_low = supply_low_end_ua/1000
  echo vce_low_v = $&vce_low_end_v
  echo supply_low_ma = $&supply_low
end
if off_low_drift > 0.001 | off_high_drift > 0.001
  echo en low has not settled in both modes
else
  let idd_off = max(idd_off_low_end_ua, idd_off_high_end_ua)
  echo idd_off_low_ua = $&idd_off_low_end_ua
  echo idd_off_high_ua = $&idd_off_high_end_ua
  echo idd_off_ua = $&idd_off
end
.endc
.end
