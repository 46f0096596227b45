* schematic only: the instance lines of cells/lna_top.spice with the core's estimated wire loads
xswitch rf_in rf_out vcc gnd en gain en_core gain_switch
xcore core_rf_in core_rf_out vcc gnd iref en_core core_emit core_fb core_tank core_vsw lna_core_wired
xroutes rf_in rf_out emit fb tank vsw core_rf_in core_rf_out core_emit core_fb core_tank core_vsw lna_core_routes
xtransformer emit fb gnd tfd_transformer
xltank tank vsw tank_inductor
