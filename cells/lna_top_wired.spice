* schematic only: the instance lines of cells/lna_top.spice with the blocks' estimated wire loads
xswitch switch_rf_in switch_rf_out vcc gnd en gain en_core switch_shunt_top switch_match_foot switch_shunt_foot gain_switch_wired
xswitch_routes link_rf_in link_switch_rf_out shunt_top match_foot shunt_foot switch_rf_in switch_rf_out switch_shunt_top switch_match_foot switch_shunt_foot gain_switch_routes
xinductors shunt_top match_foot shunt_foot gain_switch_inductors
xcore core_rf_in core_rf_out vcc gnd iref en_core core_emit core_fb core_tank core_vsw lna_core_wired
xroutes link_core_rf_in link_core_rf_out emit fb tank vsw core_rf_in core_rf_out core_emit core_fb core_tank core_vsw lna_core_routes
xtransformer emit fb gnd tfd_transformer
xltank tank vsw tank_inductor
xlinks rf_in link_rf_in rf_out rf_out link_rf_in link_core_rf_in link_core_rf_out link_switch_rf_out lna_macro_routes
