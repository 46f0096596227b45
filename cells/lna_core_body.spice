.include input_stage.spice
.include cascode_bias.spice
.include bias_mirror.spice
.include feedback_follower.spice
.include output_buffer.spice
.include tank_load.spice

* inner nets that carry estimated wire loads are ports, so that the schematic-only
* wrapper can reach them while the drawn core stays free of ideal elements
.subckt lna_core_body rf_in rf_out vcc gnd iref en emit fb tank vsw base sense vcas
xinput rf_in base emit sense vcas tank enb gnd input_stage
xcascode vsw vcas gnd cascode_bias
xmirror iref en vcc vsw base enb gnd bias_mirror
xfollower sense fb vsw gnd feedback_follower
xbuffer tank rf_out vsw gnd output_buffer
xtank tank vsw gnd tank_load
.ends lna_core_body
