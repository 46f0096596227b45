.include lna_core.spice
.include lna_core_routes.spice
.include tfd_transformer.spice
.include tank_inductor.spice

.subckt lna rf_in rf_out vcc gnd iref en
xcore core_rf_in core_rf_out vcc gnd iref en core_emit core_fb core_tank core_vsw lna_core
xroutes rf_in rf_out emit fb tank vsw core_rf_in core_rf_out core_emit core_fb core_tank core_vsw lna_core_routes
xtransformer emit fb gnd tfd_transformer
xltank tank vsw tank_inductor
.ends lna
