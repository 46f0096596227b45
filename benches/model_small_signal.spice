ennead-front model reference: S21 and noise of the configuration's core at 2.44 GHz in both modes

.include corner.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k

* the source resistor is at the circuit's temperature; noise_figure.py refers it to 290 K
vsrc src 0 dc 0 ac 1
rsource src rf_in 50
rload rf_out 0 50 noisy=0

* the macro goes after the sources, in the order of signoff's own decks, because the
* extracted core's high-gain operating point fails every gmin and source step when the
* macro's instances come first
.include netlist.spice

.control
set num_threads=1
ac lin 1 2.44g 2.44g
* s21 between 50 ohm ports is 2*v(rf_out) over the 1 V emf
let s21_db = db(2*v(rf_out))
wrdata model_ac.txt s21_db
noise v(rf_out) vsrc lin 1 2.44g 2.44g 1
setplot noise1
wrdata noise_in.txt inoise_spectrum

* low gain, core off and bypass on
alter vgain dc=0
ac lin 1 2.44g 2.44g
let s21_low_db = db(2*v(rf_out))
wrdata model_ac_low.txt s21_low_db
noise v(rf_out) vsrc lin 1 2.44g 2.44g 1
setplot noise2
wrdata noise_in_low.txt inoise_spectrum
.endc
.end
