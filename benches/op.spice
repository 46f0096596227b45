ennead-front bias, with en low and then high, from the settled ends of one transient

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

* en low for 1 us, then a 1 ns edge
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_drive en 1k

vsrc src 0 dc 0
rsource src rf_in 50
rload rf_out 0 50

xdut rf_in rf_out vcc 0 iref en lna

* c-e voltage of every npn13G2, by its collector and emitter nets
bq1 vce_q1 0 v = v(xdut.xcore.sense) - v(xdut.emit)
bq2 vce_q2 0 v = v(xdut.tank) - v(xdut.xcore.xbody.xinput.e2)
bq3 vce_q3 0 v = v(xdut.vsw) - v(xdut.xcore.xbody.xfollower.e3)
bqd vce_qd 0 v = v(xdut.xcore.xbody.xfollower.d3)
bq6 vce_q6 0 v = v(xdut.vsw) - v(xdut.xcore.xbody.xbuffer.e6)
bqr vce_qr 0 v = v(xdut.xcore.xbody.xmirror.cref) - v(xdut.xcore.xbody.xmirror.eref)
bqh vce_qh 0 v = v(xdut.vsw) - v(xdut.xcore.xbody.xmirror.bb)
bsupply supply_ma 0 v = -1e3*i(vvcc)
bvmax vce_all 0 v = max(max(max(v(vce_q1), v(vce_q2)), max(v(vce_q3), v(vce_qd))), max(max(v(vce_q6), v(vce_qr)), v(vce_qh)))

.control
set num_threads=1
option method=gear
* with en low, sense and q2's emitter are held only by junction leakage and the op
* can fail to converge; 1 Tohm to ground at every node, the size of gmin, holds them
option rshunt=1e12
save @q.xdut.xcore.xbody.xinput.xq1_01.qnpn13g2[ic] @q.xdut.xcore.xbody.xinput.xq2_1.qnpn13g2[ic] @q.xdut.xcore.xbody.xfollower.xq3.qnpn13g2[ic] @q.xdut.xcore.xbody.xbuffer.xq6.qnpn13g2[ic] @q.xdut.xcore.xbody.xmirror.xqref.qnpn13g2[ic] @q.xdut.xcore.xbody.xmirror.xqhelp.qnpn13g2[ic]
save supply_ma vce_all vce_q1 vce_q2 vce_q3 vce_qd vce_q6 vce_qr vce_qh i(vvcc) v(iref) v(xdut.vsw) v(xdut.xcore.base) v(xdut.xcore.vcas) v(xdut.xcore.xbody.xbuffer.e6) v(xdut.xcore.xbody.xbuffer.b6) v(xdut.xcore.xbody.xfollower.e3)
tran 1n 3u
meas tran vce_off_v max vce_all from=0.8u to=1u
meas tran vce_on_v max vce_all from=2.8u to=3u
let vce_max = max(vce_off_v, vce_on_v)
echo vce_max_v = $&vce_max
meas tran vce_q1_v avg vce_q1 from=2.9u to=3u
meas tran vce_q2_v avg vce_q2 from=2.9u to=3u
meas tran vce_q3_v avg vce_q3 from=2.9u to=3u
meas tran vce_q6_v avg vce_q6 from=2.9u to=3u
meas tran vce_ref_v avg vce_qr from=2.9u to=3u
meas tran vce_helper_v avg vce_qh from=2.9u to=3u
meas tran supply_off_ma avg supply_ma from=0.9u to=1u
meas tran supply_on_ma avg supply_ma from=2.9u to=3u
* branch currents; q1 and q2 are repeated devices, so one of each is scaled
meas tran q1_device_a avg @q.xdut.xcore.xbody.xinput.xq1_01.qnpn13g2[ic] from=2.9u to=3u
meas tran q2_device_a avg @q.xdut.xcore.xbody.xinput.xq2_1.qnpn13g2[ic] from=2.9u to=3u
meas tran q3_a avg @q.xdut.xcore.xbody.xfollower.xq3.qnpn13g2[ic] from=2.9u to=3u
meas tran q6_a avg @q.xdut.xcore.xbody.xbuffer.xq6.qnpn13g2[ic] from=2.9u to=3u
meas tran ref_a avg @q.xdut.xcore.xbody.xmirror.xqref.qnpn13g2[ic] from=2.9u to=3u
meas tran helper_a avg @q.xdut.xcore.xbody.xmirror.xqhelp.qnpn13g2[ic] from=2.9u to=3u
let q1 = 24e3*q1_device_a
let q2 = 2e3*q2_device_a
let q3 = 1e3*q3_a
let q6 = 1e3*q6_a
let ref = 1e3*ref_a
let helper = 1e3*helper_a
echo q1_ma = $&q1
echo q2_ma = $&q2
echo q3_ma = $&q3
echo q6_ma = $&q6
echo ref_ma = $&ref
echo helper_ma = $&helper
meas tran iref_pin_v avg v(iref) from=2.9u to=3u
meas tran vsw_v avg v(xdut.vsw) from=2.9u to=3u
meas tran q6_emitter_v avg v(xdut.xcore.xbody.xbuffer.e6) from=2.9u to=3u
meas tran q3_emitter_v avg v(xdut.xcore.xbody.xfollower.e3) from=2.9u to=3u
.endc
.end
