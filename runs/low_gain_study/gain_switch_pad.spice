.subckt gain_switch_pad rf_in rf_out core_in core_out vcc gnd en gain en_core
* the core stays on in both modes
xcore_p en_core en_n vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcore_n en_core en_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p en_n en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen_n en_n en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlow_p low gain vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlow_n low gain gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhigh_p high low vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhigh_n high low gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dc blocks at the macro's pins
xcin_1 rf_in input cap_cmim w=75u l=75u
xcin_2 rf_in input cap_cmim w=75u l=75u
xcout_1 rf_out core_out cap_cmim w=75u l=75u
xcout_2 rf_out core_out cap_cmim w=75u l=75u

* 16 dB pi-pad in 50 ohm: series arm 154 ohm shorted in high gain, shunt arms
* of 69 ohm switched in for low gain
xrseries input core_in gnd rppd w=2u l=0.95u
xseries core_in series_gate input gnd sg13_hv_nmos w=500u l=0.45u ng=50 as=85p ad=85p ps=517u pd=517u
xrseries_gate high series_gate gnd rppd w=0.5u l=40u
xrshunt_in input shunt_in gnd rppd w=4u l=0.8u
xshunt_in shunt_in shunt_in_gate gnd gnd sg13_hv_nmos w=100u l=0.45u ng=10 as=17p ad=17p ps=103.4u pd=103.4u
xrshunt_in_gate low shunt_in_gate gnd rppd w=0.5u l=40u
xrshunt_core core_in shunt_core gnd rppd w=4u l=0.8u
xshunt_core shunt_core shunt_core_gate gnd gnd sg13_hv_nmos w=100u l=0.45u ng=10 as=17p ad=17p ps=103.4u pd=103.4u
xrshunt_core_gate low shunt_core_gate gnd rppd w=0.5u l=40u

* estimated wire loads
cw_input input gnd 30f
cw_core_in core_in gnd 20f
cw_core_out core_out gnd 30f
.ends gain_switch_pad
