.subckt gain_switch_series rf_in rf_out core_in core_out vcc gnd en gain en_core
* mode logic: the core runs only with en and gain both high
xnand_p1 en_n en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_p2 en_n gain vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_n1 en_n en stack gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_n2 stack gain gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcore_p en_core en_n vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcore_n en_core en_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlow_p low gain vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlow_n low gain gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhigh_p high low vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhigh_n high low gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dc blocks at the macro's pins, 2 x 75 x 75 um each
xcin_1 rf_in input cap_cmim w=75u l=75u
xcin_2 rf_in input cap_cmim w=75u l=75u
xcout_1 rf_out core_out cap_cmim w=75u l=75u
xcout_2 rf_out core_out cap_cmim w=75u l=75u

* series switch to the core; its core end sits at ground through the core's rshunt,
* its input end is raised to vcc in low gain so that the largest input can't turn it on
xpass core_in pass_gate input gnd sg13_hv_nmos w=500u l=0.45u ng=50 as=85p ad=85p ps=517u pd=517u
xrpass_gate high pass_gate gnd rppd w=0.5u l=40u
xrinput low input gnd rppd w=0.5u l=95u

* bypass to rf_out: its own dc block so that its channel sits at ground in low gain
* and at vcc in high gain, then the pad's series arm; the dead buffer's rsink and
* rterm behind cout are its shunt arm
xcbypass input bypass cap_cmim w=75u l=75u
xbypass pad bypass_gate bypass gnd sg13_hv_nmos w=100u l=0.45u ng=10 as=17p ad=17p ps=103.4u pd=103.4u
xrbypass_gate low bypass_gate gnd rppd w=0.5u l=40u
xrbypass high bypass gnd rppd w=0.5u l=95u
xrpad pad core_out gnd rppd w=10u l=0.3u

* estimated wire loads until the block is drawn
cw_input input gnd 30f
cw_core_in core_in gnd 20f
cw_bypass bypass gnd 10f
cw_pad pad gnd 10f
cw_core_out core_out gnd 30f
.ends gain_switch_series
