* small extracted core for the wire-load tests, written for them
.subckt lna_core rf_in rf_out vcc gnd iref en emit fb tank vsw
X0 sense base emit gnd npn13G2 Nx=10
Cw0 base gnd 100f
Cw1 emit base 40f
Cw2 base emit 10f
Cw3 emit gnd 0.05p
Cw4 sense xbody_xmirror_enb 20e-15
Cw5 sense tank 0.5f
Cw6 rf_in gnd 10f
Cw7 rf_out gnd 10f
Cw8 vcas gnd 10f
Cw9 tank gnd 10f
Cw10 vsw vcc 200f
Cw11 fb gnd 10f
Cw12 iref gnd 10f
Cw13 en vcc 5f
.ends lna_core
