.include gain_switch_body.spice
.include gain_switch_wires.spice

* schematic only: the gain switch with its estimated wire loads, for the benches that stay
* on the schematic
.subckt gain_switch_wired rf_in rf_out vcc gnd en gain en_core shunt_top match_foot shunt_foot
xbody rf_in rf_out vcc gnd en gain en_core shunt_top match_foot shunt_foot bypass_in bypass_out bypass_gate shunt_gate gain_switch_body
xwires rf_in rf_out bypass_in bypass_out shunt_top match_foot shunt_foot bypass_gate shunt_gate gnd gain_switch_wires
.ends gain_switch_wired
