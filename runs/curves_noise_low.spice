ennead-front noise over 2.3 to 2.6 GHz in low gain for the datasheet

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
* gain low through its driver's resistance
vgain gain_drive 0 0
rgain gain_drive gain 1k

* the source resistor is at the circuit's temperature; runs/curves.py refers it to 290 K
vsrc src 0 dc 0 ac 1
rsource src rf_in 50
rload rf_out 0 50 noisy=0

.include $ROOT/cells/lna_top.spice

.control
set num_threads=1
noise v(rf_out) vsrc lin 31 2.3g 2.6g 1
setplot noise1
wrdata noise_in.txt inoise_spectrum
let points = length(inoise_spectrum)
print points
.endc
.end
