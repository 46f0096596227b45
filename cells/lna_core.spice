.include lna_core_body.spice

.subckt lna_core rf_in rf_out vcc gnd iref en emit fb tank vsw
xbody rf_in rf_out vcc gnd iref en emit fb tank vsw base sense vcas lna_core_body
.ends lna_core
