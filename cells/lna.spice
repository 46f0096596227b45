.include lna_core.spice
.include tfd_transformer.spice
.include tank_inductor.spice

.subckt lna rf_in rf_out vcc gnd iref en
xcore rf_in rf_out vcc gnd iref en emit fb tank vsw lna_core
xtransformer emit fb gnd tfd_transformer
xltank tank vsw tank_inductor
.ends lna
