ennead-front low gain: two tones at 2.440 and 2.460 GHz, -10 dBm available each

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 0
rgain gain_drive gain 1k

* -10 dBm available a tone from 50 ohm, 200 mV peak emf each
vtone1 src mid dc 0 sin(0 200m 2.440g)
vtone2 mid 0 dc 0 sin(0 200m 2.460g)
rsource src rf_in 50
rload rf_out 0 50

.include $ROOT/cells/lna_top.spice

* klu, named in the log, which the measure checks
.option klu

* 20 ns for the dc blocks' rf start, which still shows 5 ns in, then two whole beat periods
* of 50 ns, so that the measure can compare the last window with the one before it
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear
save v(rf_out)
tran 5p 120n 0 5p
linearize v(rf_out)
wrdata two_tone.txt v(rf_out)
.endc
.end
