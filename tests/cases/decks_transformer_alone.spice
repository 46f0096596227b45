ennead-front deck with the transformer placed beside the composed top level

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/cells/lna_top.spice

* a second primary beside the route
xextra emit fb 0
+ tfd_transformer lprimary=0.7n turns=0.8

.control
ac lin 1 2.44g 2.44g
.endc
.end
