* inner nets that carry wire loads are ports, as in lna_core_body
.subckt gain_switch_body rf_in rf_out vcc gnd en gain en_core shunt_top match_foot shunt_foot bypass_in bypass_out bypass_gate shunt_gate

* mode logic: the core runs only with en and gain both high
xnand_p1 en_n en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_p2 en_n gain vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_n1 en_n en stack gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_n2 stack gain gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcore_p en_core en_n vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcore_n en_core en_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bypass enable, en and not gain, so that en low opens every switch in both modes
xenb_p en_b en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xenb_n en_b en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor_p1 nor_stack en_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnor_p2 bypass_on gain nor_stack vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnor_n1 bypass_on en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor_n2 bypass_on gain gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_p bypass_off bypass_on vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff_n bypass_off bypass_on gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bypass from rf_in to rf_out, on in low gain; ron is the pad's series arm and the dead
* buffer's rsink and rterm behind cout are its shunt arm
* four wide fingers a switch, since the kit's bulk resistance grows with ng/w and turns
* the channel's capacitance to the substrate into a loss at 2.44 GHz
xcbypass_in rf_in bypass_in cap_cmim w=75u l=75u
xbypass bypass_in bypass_gate bypass_out gnd sg13_hv_nmos w=230u l=0.45u ng=4 as=52.3p ad=52.3p ps=289.3u pd=289.3u
xrbypass_gate bypass_on bypass_gate gnd rppd w=0.5u l=40u
xcbypass_out bypass_out rf_out cap_cmim w=75u l=75u

* dc blocks and the shunt switch at the lumped inductors' pins: lmatch runs from shunt_top
* to match_foot, lshunt from shunt_top to shunt_foot
xcshunt rf_in shunt_top cap_cmim w=75u l=75u
xcmatch match_foot gnd cap_cmim w=75u l=75u
xshunt shunt_foot shunt_gate gnd gnd sg13_hv_nmos w=280u l=0.45u ng=4 as=63.7p ad=63.7p ps=351.8u pd=351.8u
xrshunt_gate bypass_on shunt_gate gnd rppd w=0.5u l=40u

* channel levels: at ground in low gain, where the switches are on, and at vcc in high
* gain and with en low, so that the off switches' junctions are reverse biased; the bypass output's
* resistor is the smaller so that the bypass channel falls quickly and turns on
xrbypass_in bypass_off bypass_in gnd rppd w=0.5u l=95u
xrbypass_out bypass_off bypass_out gnd rppd w=1u l=19u
xrshunt_top bypass_off shunt_top gnd rppd w=0.5u l=95u
.ends gain_switch_body
