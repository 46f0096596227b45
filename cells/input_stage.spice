.subckt input_stage rf_in base emit sense vcas tank enb gnd

* dc block, part of the reactance that the feedback cancels
* two 80 x 40 um plates, since one mim device may not exceed 5625 um2 (MIM.g)
xcin_1 rf_in base cap_cmim w=80u l=40u
xcin_2 rf_in base cap_cmim w=80u l=40u

* low-frequency termination; the base alone reflects 0.95 at 0.1 GHz, which leaves mu' at 1.06
xrshunt rf_in gnd gnd rppd w=0.5u l=3.7u

* q1, 24 x Nx=10 at 0.5 mA each for rb near 0.5 ohm
xq1_01 sense base emit gnd npn13G2 Nx=10
xq1_02 sense base emit gnd npn13G2 Nx=10
xq1_03 sense base emit gnd npn13G2 Nx=10
xq1_04 sense base emit gnd npn13G2 Nx=10
xq1_05 sense base emit gnd npn13G2 Nx=10
xq1_06 sense base emit gnd npn13G2 Nx=10
xq1_07 sense base emit gnd npn13G2 Nx=10
xq1_08 sense base emit gnd npn13G2 Nx=10
xq1_09 sense base emit gnd npn13G2 Nx=10
xq1_10 sense base emit gnd npn13G2 Nx=10
xq1_11 sense base emit gnd npn13G2 Nx=10
xq1_12 sense base emit gnd npn13G2 Nx=10
xq1_13 sense base emit gnd npn13G2 Nx=10
xq1_14 sense base emit gnd npn13G2 Nx=10
xq1_15 sense base emit gnd npn13G2 Nx=10
xq1_16 sense base emit gnd npn13G2 Nx=10
xq1_17 sense base emit gnd npn13G2 Nx=10
xq1_18 sense base emit gnd npn13G2 Nx=10
xq1_19 sense base emit gnd npn13G2 Nx=10
xq1_20 sense base emit gnd npn13G2 Nx=10
xq1_21 sense base emit gnd npn13G2 Nx=10
xq1_22 sense base emit gnd npn13G2 Nx=10
xq1_23 sense base emit gnd npn13G2 Nx=10
xq1_24 sense base emit gnd npn13G2 Nx=10

* outside b-e capacitance, sets y = w0*C*Rs near 3.6
xcex base emit cap_cmim w=20u l=20u

* rsense lifts the sensed voltage to (rsense + 1/gm2)*ic
xrsense e2 sense gnd rsil w=10u l=16.7u

* with en low, sense and q2's emitter have no other dc path than junction leakage,
* which stalls the solver; the pull-down holds them at ground
xsense_off sense enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode
xq2_1 tank vcas e2 gnd npn13G2 Nx=10
xq2_2 tank vcas e2 gnd npn13G2 Nx=10
.ends input_stage
