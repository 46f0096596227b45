ennead-front gain steps: a -30 dBm tone at 2.44 GHz while gain falls and rises again

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k

* high gain for 50 ns, low gain from 50 ns, high gain again from 1.3 us, each edge 1 ns;
* 1.25 us after each edge holds the 1 us that the settling may take and 200 ns of settled
* reference behind it, where the gain switch's rppd-fed dc blocks are the slowest part
vgain gain_drive 0 pwl(0 {vdd} 50n {vdd} 51n 0 1.3u 0 1.301u {vdd})
rgain gain_drive gain 1k

* -30 dBm available from 50 ohm, 20 mV peak emf
.param freq=2.44g
vsrc src 0 dc 0 sin(0 20m {freq})
rsource src rf_in 50
rload rf_out 0 50

.include $ROOT/cells/lna_top.spice

* klu, named in the log, which the measure checks
.option klu

* quadrature products for the tone, and the supply power
bout_i out_i 0 v = v(rf_out)*cos(2*pi*freq*time)
bout_q out_q 0 v = v(rf_out)*sin(2*pi*freq*time)
bpower power 0 v = -1e3*i(vvcc)*v(vcc)

* a fixed 40 ps step, with trtol opened so that tmax alone sets it. The settling times match a
* run at 10 ps, which took three times as long, while the settled tones read low by 2.7 dB in
* high gain and 0.6 dB in low gain, so the measure takes no gain from this run.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear
option trtol=1000
save out_i out_q power gain_drive
tran 40p 2.55u 0 40p
wrdata mode_step.txt out_i out_q power v(gain_drive)
.endc
.end
