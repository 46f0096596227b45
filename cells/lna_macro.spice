.include lna_core.spice
.include gain_switch.spice

* the drawn macro: both leaves and the links of the top cell; the transformer, the tank
* inductor, lmatch and lshunt hang on its pins
.subckt lna_macro rf_in rf_out vcc gnd iref en gain emit fb tank vsw shunt_top match_foot shunt_foot
xswitch rf_in rf_out vcc gnd en gain en_core shunt_top match_foot shunt_foot gain_switch
xcore rf_in rf_out vcc gnd iref en_core emit fb tank vsw lna_core
.ends lna_macro
