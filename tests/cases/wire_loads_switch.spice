* small extracted gain switch for the wire-load tests, written for them
.subckt gain_switch rf_in rf_out vcc gnd en gain en_core shunt_top match_foot shunt_foot
X0 bypass_out bypass_gate bypass_in gnd sg13_hv_nmos w=230u l=0.45u ng=4
Cw0 rf_in gnd 20f
Cw1 rf_out gnd 60f
Cw2 bypass_in gnd 60f
Cw3 bypass_in bypass_out 15f
Cw4 bypass_out gnd 2e-14
Cw5 shunt_top gnd 50f
Cw6 shunt_top xbody_bypass_off 6f
Cw7 match_foot gnd 18f
Cw8 shunt_foot gnd 27f
Cw9 bypass_gate xbody_bypass_on 10f
Cw10 shunt_gate gnd 16f
Cw11 shunt_gate shunt_foot 0.4f
Cw12 en gain 5f
.ends gain_switch
