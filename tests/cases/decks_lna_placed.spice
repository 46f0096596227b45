ennead-front deck with the macro placed whole

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

xdut rf_in rf_out vcc 0 iref en lna

.control
ac lin 1 2.44g 2.44g
.endc
.end
