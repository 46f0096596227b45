ennead-front bias, with en low and then high, from the settled ends of one transient

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

* en low for 1 us, then a 1 ns edge
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_drive en 1k
vgain gain_drive 0 {vdd}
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
bsupply supply_ma 0 v = -1e3*i(vvcc)
bvmax vce_all 0 v = max(max(max(v(vce_q1), v(vce_q2)), max(v(vce_q3), v(vce_qd))), max(max(v(vce_q6), v(vce_qr)), v(vce_qh)))

.control
set num_threads=1
option method=gear
* the default sparse solver can stall for the whole time-out on the en-low point of the
* extracted core, with every hbt at zero current; klu does not
option klu
save supply_ma vce_all vce_q1 vce_q2 vce_q3 vce_qd vce_q6 vce_qr vce_qh i(vvcc) v(iref) v(core_vsw) v(xcore.base) v(xcore.vcas) v(xcore.xbody.xbuffer.e6) v(xcore.xbody.xfollower.e3) l.xtransformer.lprimary#branch
* the run starts from zero charge and not from an operating point. Newton's first steps from zero
* give the mirror's reference hbt a nan temperature on its self-heating node, and with en low at
* ss with wcs passives, 1.98 V and 85 C the gmin and source steps then failed under klu. en low
* is read once it has held to 10 mV.
tran 1n 3u uic
meas tran vce_off_early_v max vce_all from=0.6u to=0.8u
meas tran vce_off_end_v max vce_all from=0.8u to=1u
meas tran vce_on_v max vce_all from=2.8u to=3u
let vce_off_drift = abs(vce_off_end_v - vce_off_early_v)
if vce_off_drift > 0.01
  echo en low has not settled
else
  let vce_max = max(vce_off_end_v, vce_on_v)
  echo vce_off_v = $&vce_off_end_v
  echo vce_max_v = $&vce_max
end
meas tran vce_q1_v avg vce_q1 from=2.9u to=3u
meas tran vce_q2_v avg vce_q2 from=2.9u to=3u
meas tran vce_q3_v avg vce_q3 from=2.9u to=3u
meas tran vce_q6_v avg vce_q6 from=2.9u to=3u
meas tran vce_ref_v avg vce_qr from=2.9u to=3u
meas tran vce_helper_v avg vce_qh from=2.9u to=3u
meas tran supply_on_ma avg supply_ma from=2.9u to=3u
* q1's emitter current through the primary, 24 times iref when the mirror holds
meas tran q1_emitter_a avg l.xtransformer.lprimary#branch from=2.9u to=3u
let q1 = 1e3*q1_emitter_a
echo q1_ma = $&q1
meas tran iref_pin_v avg v(iref) from=2.9u to=3u
meas tran vsw_v avg v(core_vsw) from=2.9u to=3u
meas tran q6_emitter_v avg v(xcore.xbody.xbuffer.e6) from=2.9u to=3u
meas tran q3_emitter_v avg v(xcore.xbody.xfollower.e3) from=2.9u to=3u
.endc
.end
