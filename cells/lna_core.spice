.include input_stage.spice
.include cascode_bias.spice
.include bias_mirror.spice
.include feedback_follower.spice
.include output_buffer.spice
.include tank_load.spice
.include lna_core_wires.spice

.subckt lna_core rf_in rf_out vcc gnd iref en emit fb tank vsw
xinput rf_in base emit sense vcas tank gnd input_stage
xcascode vsw vcas gnd cascode_bias
xmirror iref en vcc vsw base gnd bias_mirror
xfollower sense fb vsw gnd feedback_follower
xbuffer tank rf_out vsw gnd output_buffer
xtank tank vsw gnd tank_load

* estimated wiring until the core is drawn; placed here because ngspice can't reach
* the core's inner nets from the top level, and dropped with the extraction
xwires rf_in rf_out base emit sense vcas tank vsw fb iref gnd lna_core_wires
.ends lna_core
