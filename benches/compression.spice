ennead-front compression sweep at 2.44 GHz

.include corner.spice
.include wired.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

.param freq=2.44g
.param emf=20m
vsrc src 0 dc 0 sin(0 {emf} {freq})
rsource src rf_in 50
rload rf_out 0 50

bout_i out_i 0 v = v(rf_out)*cos(2*pi*freq*time)
bout_q out_q 0 v = v(rf_out)*sin(2*pi*freq*time)

* each level starts from the undriven bias and is held 60 ns before its recorded 20 ns,
* several times the base's bias time constant, so that the self-bias shift has settled
.control
set num_threads=1
option method=gear
save out_i out_q v(xcore.xbody.xbuffer.e6) v(core_tank)
echo "# pin_dbm vout_peak_v vout_peak_early_v" > compression.txt
let t_stop = 80e-9
let t_mid = t_stop - 48/2.44e9
let t_early = t_mid - 48/2.44e9
foreach pin -40 -30 -25 -20 -18 -16 -15 -14 -13 -12 -11 -10 -8
  let emf_v = 2*sqrt(2*50*1e-3*10^($pin/10))
  alterparam emf = $&emf_v
  reset
  tran 10p 80n 0 10p
  meas tran late_i integ out_i from=$&t_mid to=$&t_stop
  meas tran late_q integ out_q from=$&t_mid to=$&t_stop
  meas tran early_i integ out_i from=$&t_early to=$&t_mid
  meas tran early_q integ out_q from=$&t_early to=$&t_mid
  let late = 2*sqrt(late_i^2 + late_q^2)/(t_stop - t_mid)
  let early = 2*sqrt(early_i^2 + early_q^2)/(t_mid - t_early)
  echo "$pin $&late $&early" >> compression.txt
  if $pin = -18
    meas tran q6_emitter_min_v min v(xcore.xbody.xbuffer.e6) from=$&t_mid to=$&t_stop
    meas tran tank_swing_v pp v(core_tank) from=$&t_mid to=$&t_stop
  end
end
.endc
.end
