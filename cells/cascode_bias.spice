.subckt cascode_bias vsw vcas gnd

* vcas near 0.97 vsw, so q1 keeps 0.5 V c-e at ss_cold while q2's b-c stays reversed
xrtop vsw vcas gnd rppd w=4u l=4.5u
xrbot vcas gnd gnd rppd w=1u l=38u
xcdec vcas gnd cap_cmim w=40u l=40u
.ends cascode_bias
