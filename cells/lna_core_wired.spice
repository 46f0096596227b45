.include lna_core_body.spice
.include lna_core_wires.spice

* schematic only: the core with its estimated wire loads, for the benches that stay
* on the schematic after the core is drawn
.subckt lna_core_wired rf_in rf_out vcc gnd iref en emit fb tank vsw
xbody rf_in rf_out vcc gnd iref en emit fb tank vsw base sense vcas lna_core_body
xwires rf_in rf_out base emit sense vcas tank vsw fb iref gnd lna_core_wires
.ends lna_core_wired
