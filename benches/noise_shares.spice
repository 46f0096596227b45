ennead-front noise at 2.44 GHz with each device's share, schematic only

* the shares name the schematic's devices, which the extracted core renumbers, so this
* deck serves the crossings and the design notes and the noise bench prints nf alone

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

* the source resistor is at the circuit's temperature; noise_figure.py refers it to 290 K
vsrc src 0 dc 0 ac 1
rsource src rf_in 50
rload rf_out 0 50 noisy=0

.include $ROOT/cells/lna_top.spice

.control
set num_threads=1
noise v(rf_out) vsrc lin 1 2.44g 2.44g 1
setplot noise1
wrdata noise_in.txt inoise_spectrum

* shares of F - 1 at the circuit's temperature, each against the source's own noise
let source = onoise_rsource^2
let share_q1 = 24*onoise_q.xcore.xbody.xinput.xq1_01.qnpn13g2^2/source
let share_q2 = 2*onoise_q.xcore.xbody.xinput.xq2_1.qnpn13g2^2/source
let share_q3 = onoise_q.xcore.xbody.xfollower.xq3.qnpn13g2^2/source
let share_q6 = onoise_q.xcore.xbody.xbuffer.xq6.qnpn13g2^2/source
let share_rb = onoise_n.xcore.xbody.xmirror.xrb.nr1^2/source
let share_rshunt = onoise_n.xcore.xbody.xinput.xrshunt.nr1^2/source
let share_rsense = onoise_n.xcore.xbody.xinput.xrsense.nr1^2/source
let share_rload = onoise_n.xcore.xbody.xtank.xrload.nr1^2/source
let share_windings = (onoise_r.xtransformer.rprimary^2 + onoise_r.xtransformer.rsecondary^2 + onoise_r.xltank.rloss^2)/source
let share_routes = (onoise_r.xroutes.r_emit^2 + onoise_r.xroutes.r_fb^2 + onoise_r.xroutes.r_tank^2 + onoise_r.xroutes.r_vsw^2 + onoise_r.xroutes.r_rf_in^2 + onoise_r.xroutes.r_rf_out^2)/source
echo share_q1 = $&share_q1
echo share_q2 = $&share_q2
echo share_q3 = $&share_q3
echo share_q6 = $&share_q6
echo share_rb = $&share_rb
echo share_rshunt = $&share_rshunt
echo share_rsense = $&share_rsense
echo share_rload = $&share_rload
echo share_windings = $&share_windings
echo share_routes = $&share_routes
.endc
.end
