* the loop instance lines with the fb split on the wrong sides
xswitch rf_in rf_out vcc gnd en gain en_core gain_switch
xcore core_rf_in core_rf_out vcc gnd iref en_core core_emit core_fb core_tank core_vsw lna_core
xroutes rf_in rf_out emit fb_secondary tank vsw core_rf_in core_rf_out core_emit core_fb core_tank core_vsw lna_core_routes
xtransformer emit fb_drive gnd tfd_transformer
xltank tank vsw tank_inductor
