.subckt lna_core_wires rf_in rf_out base emit sense vcas tank vsw fb iref gnd

* estimated from the planned floorplan, about 0.1 fF/um of Metal3-5 over substrate
cw_rf_in rf_in gnd 30f
cw_rf_out rf_out gnd 30f
cw_base base gnd 60f
cw_emit emit gnd 60f
cw_sense sense gnd 40f
cw_vcas vcas gnd 20f
cw_tank tank gnd 40f
cw_vsw vsw gnd 80f
cw_fb fb gnd 30f
cw_iref iref gnd 20f
.ends lna_core_wires
