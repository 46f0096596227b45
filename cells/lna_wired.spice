.include lna_core_wired.spice
.include lna_core_routes.spice
.include tfd_transformer.spice
.include tank_inductor.spice
.include gain_switch_wired.spice
.include gain_switch_routes.spice
.include gain_switch_inductors.spice
.include lna_macro_routes.spice

* schematic only: the top level with the blocks' estimated wire loads
.subckt lna_wired rf_in rf_out vcc gnd iref en gain
.include lna_top_wired.spice
.ends lna_wired
