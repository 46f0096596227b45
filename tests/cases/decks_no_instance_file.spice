ennead-front deck with the definitions and no instance file

.include $ROOT/cells/lna_wired.spice
.include $ROOT/benches/supplies.spice

.control
ac lin 1 2.44g 2.44g
.endc
.end
