ennead-front two-tone intermodulation at 2.440/2.441 GHz on the schematic with estimated wire loads

.include $ROOT/cells/lna_wired.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

.param emf=20m
vtone1 src mid dc 0 sin(0 {emf} 2.440g)
vtone2 mid 0 dc 0 sin(0 {emf} 2.441g)
rsource src rf_in 50
rload rf_out 0 50

.include $ROOT/cells/lna_top_wired.spice

* i and q at both tones and both third-order products
bf1_i f1_i 0 v = v(rf_out)*cos(2*pi*2.440e9*time)
bf1_q f1_q 0 v = v(rf_out)*sin(2*pi*2.440e9*time)
bf2_i f2_i 0 v = v(rf_out)*cos(2*pi*2.441e9*time)
bf2_q f2_q 0 v = v(rf_out)*sin(2*pi*2.441e9*time)
blow_i low_i 0 v = v(rf_out)*cos(2*pi*2.439e9*time)
blow_q low_q 0 v = v(rf_out)*sin(2*pi*2.439e9*time)
bhigh_i high_i 0 v = v(rf_out)*cos(2*pi*2.442e9*time)
bhigh_q high_q 0 v = v(rf_out)*sin(2*pi*2.442e9*time)

* per tone -30 and -25 dBm, each with 100 ns for the bias to settle and then one
* whole beat period of 1 us
.control
set num_threads=1
option method=gear
save f1_i f1_q f2_i f2_q low_i low_q high_i high_q
foreach level 30 25
  let emf_v = 2*sqrt(2*50*1e-3*10^(-$level/10))
  alterparam emf = $&emf_v
  reset
  tran 10p 1.1u 0 10p
  meas tran s1i integ f1_i from=100n to=1.1u
  meas tran s1q integ f1_q from=100n to=1.1u
  meas tran s2i integ f2_i from=100n to=1.1u
  meas tran s2q integ f2_q from=100n to=1.1u
  meas tran sli integ low_i from=100n to=1.1u
  meas tran slq integ low_q from=100n to=1.1u
  meas tran shi integ high_i from=100n to=1.1u
  meas tran shq integ high_q from=100n to=1.1u
  let fund = (sqrt(s1i^2 + s1q^2) + sqrt(s2i^2 + s2q^2))/2
  let product = (sqrt(sli^2 + slq^2) + sqrt(shi^2 + shq^2))/2
  let gain = 20*log10(2*fund/1u/(emf_v/2))
  let iip3 = -$level + 10*log10(fund/product)
  let imbalance = 20*log10(sqrt(sli^2 + slq^2)/sqrt(shi^2 + shq^2))
  echo "gain_db_at_minus$level = $&gain"
  echo "iip3_dbm_at_minus$level = $&iip3"
  echo "im3_imbalance_db_at_minus$level = $&imbalance"
end
.endc
.end
