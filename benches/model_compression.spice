ennead-front model fit: five single-tone levels at 2.44 GHz

.include corner.spice
.include wired.spice
.include timing.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

.param freq=2.44g
.param emf=20m
vsrc src 0 dc 0 sin(0 {emf} {freq})
rsource src rf_in 50
rload rf_out 0 50

* quadrature products at the fundamental and the second harmonic
bout_i1 out_i1 0 v = v(rf_out)*cos(2*pi*freq*time)
bout_q1 out_q1 0 v = v(rf_out)*sin(2*pi*freq*time)
bout_i2 out_i2 0 v = v(rf_out)*cos(4*pi*freq*time)
bout_q2 out_q2 0 v = v(rf_out)*sin(4*pi*freq*time)

* hold comes from timing.spice, five bias time constants of the step run; the
* last 48 whole cycles of the 20 ns after it are read as two windows of 24
.control
set num_threads=1
option method=gear
save out_i1 out_q1 out_i2 out_q2
echo "# pin_dbm first_i1_v first_q1_v second_i1_v second_q1_v first_i2_v first_q2_v second_i2_v second_q2_v" > model_levels.txt
let t_stop = hold + 20e-9
let t_mid = t_stop - 24/2.44e9
let t_first = t_mid - 24/2.44e9
let scale = 2/(t_stop - t_mid)
foreach pin -36 -31 -27 -24 -21
  let emf_v = 2*sqrt(2*50*1e-3*10^($pin/10))
  alterparam emf = $&emf_v
  reset
  tran 10p $&t_stop 0 10p
  meas tran first_i1 integ out_i1 from=$&t_first to=$&t_mid
  meas tran first_q1 integ out_q1 from=$&t_first to=$&t_mid
  meas tran second_i1 integ out_i1 from=$&t_mid to=$&t_stop
  meas tran second_q1 integ out_q1 from=$&t_mid to=$&t_stop
  meas tran first_i2 integ out_i2 from=$&t_first to=$&t_mid
  meas tran first_q2 integ out_q2 from=$&t_first to=$&t_mid
  meas tran second_i2 integ out_i2 from=$&t_mid to=$&t_stop
  meas tran second_q2 integ out_q2 from=$&t_mid to=$&t_stop
  let first_i1_v = scale*first_i1
  let first_q1_v = scale*first_q1
  let second_i1_v = scale*second_i1
  let second_q1_v = scale*second_q1
  let first_i2_v = scale*first_i2
  let first_q2_v = scale*first_q2
  let second_i2_v = scale*second_i2
  let second_q2_v = scale*second_q2
  echo "$pin $&first_i1_v $&first_q1_v $&second_i1_v $&second_q1_v $&first_i2_v $&first_q2_v $&second_i2_v $&second_q2_v" >> model_levels.txt
end
.endc
.end
