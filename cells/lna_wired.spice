.include lna_core_wired.spice
.include tfd_transformer.spice
.include tank_inductor.spice

* schematic only: the top level with the core's estimated wire loads
.subckt lna_wired rf_in rf_out vcc gnd iref en
xcore rf_in rf_out vcc gnd iref en emit fb tank vsw lna_core_wired
xtransformer emit fb gnd tfd_transformer
xltank tank vsw tank_inductor
.ends lna_wired
