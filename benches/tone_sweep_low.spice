ennead-front low gain: a 2.44 GHz tone stepped from -10 to +5 dBm available

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 0
rgain gain_drive gain 1k

* peak emf for -10 to +5 dBm available in 1 dB steps, 15 ns a level with 0.1 ns between.
* the bypass's rf settles within a few ns behind 50 ohm, and a +5 dBm tone held for 1 us
* moves the gain by 0.002 dB at tt, so each level keeps its last 10 ns for two windows of
* 12 cycles that must agree
venvelope envelope 0 pwl(0n 0.2 15n 0.2 15.1n 0.224404 30n 0.224404 30.1n 0.251785 45n 0.251785
+ 45.1n 0.282508 60n 0.282508 60.1n 0.316979 75n 0.316979 75.1n 0.355656 90n 0.355656
+ 90.1n 0.399052 105n 0.399052 105.1n 0.447744 120n 0.447744 120.1n 0.502377 135n 0.502377
+ 135.1n 0.563677 150n 0.563677 150.1n 0.632456 165n 0.632456 165.1n 0.709627 180n 0.709627
+ 180.1n 0.796214 195n 0.796214 195.1n 0.893367 210n 0.893367 210.1n 1.00237 225n 1.00237
+ 225.1n 1.12468 240n 1.12468)

.param freq=2.44g
bsrc src 0 v = v(envelope)*sin(2*pi*freq*time)
rsource src rf_in 50
rload rf_out 0 50

.include $ROOT/cells/lna_top.spice

* klu, named in the log, which the measure checks
.option klu

bout_i out_i 0 v = v(rf_out)*cos(2*pi*freq*time)
bout_q out_q 0 v = v(rf_out)*sin(2*pi*freq*time)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear
save out_i out_q envelope rf_out
tran 10p 240n 0 10p
wrdata tone_sweep.txt out_i out_q v(envelope)

* output peaks at +5 dBm, where a switch turning on would clip the negative side
meas tran rf_out_min_v min v(rf_out) from=230n to=240n
meas tran rf_out_max_v max v(rf_out) from=230n to=240n
.endc
.end
