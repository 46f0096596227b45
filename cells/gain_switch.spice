.include gain_switch_body.spice

* the drawn block; lmatch and lshunt hang on its pins shunt_top, match_foot and shunt_foot
.subckt gain_switch rf_in rf_out vcc gnd en gain en_core shunt_top match_foot shunt_foot
xbody rf_in rf_out vcc gnd en gain en_core shunt_top match_foot shunt_foot bypass_in bypass_out bypass_gate shunt_gate gain_switch_body
.ends gain_switch
