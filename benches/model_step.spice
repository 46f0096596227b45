ennead-front input bias network: base after a small step of the source's dc level

.include corner.spice
.include wired.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

* 10 mV of emf from 5 ns, with a 200 ps edge
vsrc src 0 dc 0 pwl(0 0 5n 0 5.2n 10m)
rsource src rf_in 50
rload rf_out 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear
save v(xcore.base) v(src)
tran 10p 300n 0 50p
wrdata bias_step.txt v(xcore.base) v(src)
.endc
.end
