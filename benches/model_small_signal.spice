ennead-front model reference: S21 and noise of the configuration's core at 2.44 GHz

.include corner.spice
.include netlist.spice

ven en_drive 0 {vdd}
ren en_drive en 1k

* the source resistor is at the circuit's temperature; noise_figure.py refers it to 290 K
vsrc src 0 dc 0 ac 1
rsource src rf_in 50
rload rf_out 0 50 noisy=0

.control
set num_threads=1
ac lin 1 2.44g 2.44g
* s21 between 50 ohm ports is 2*v(rf_out) over the 1 V emf
let s21_db = db(2*v(rf_out))
wrdata model_ac.txt s21_db
noise v(rf_out) vsrc lin 1 2.44g 2.44g 1
setplot noise1
wrdata noise_in.txt inoise_spectrum
.endc
.end
