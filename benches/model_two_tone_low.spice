ennead-front model fit: two tones at 2.440 and 2.460 GHz in low gain

.include corner.spice
.include wired.spice
.include tone_level.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 0
rgain gain_drive gain 1k

* tone_dbm comes from tone_level.spice, the available power of each tone from 50 ohm
.param emf={2*sqrt(2*50*1e-3*10^(tone_dbm/10))}
vtone_low src mid dc 0 sin(0 {emf} 2.440g)
vtone_high mid 0 dc 0 sin(0 {emf} 2.460g)
rsource src rf_in 50
rload rf_out 0 50

.option klu

* 20 ns for the start, then two whole beat periods of 50 ns on a 5 ps grid, as in the
* iip3_low bench; the switch channels' dc levels still follow the tones and move the
* products by up to a tenth of a dB, which the a3 fit can carry
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear
save v(rf_out)
tran 5p 120n 20n 5p
linearize v(rf_out)
wrdata two_tone_low.txt v(rf_out)
.endc
.end
