ennead-front deck on the composed top level, with a load whose name only resembles a block's

.include $ROOT/cells/lna_wired.spice
.include $ROOT/benches/supplies.spice

xload rf_out 0 lna_core_load
.include $ROOT/cells/lna_top_wired.spice

.subckt lna_core_load a b
rload a b 50
.ends lna_core_load

.control
ac lin 1 2.44g 2.44g
.endc
.end
