.include lna_core.spice
.include lna_core_routes.spice
.include tfd_transformer.spice
.include tank_inductor.spice
.include gain_switch.spice
.include gain_switch_routes.spice
.include gain_switch_inductors.spice
.include lna_macro_routes.spice

.subckt lna rf_in rf_out vcc gnd iref en gain
.include lna_top.spice
.ends lna
