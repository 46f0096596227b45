* reduce_cell, extracted by Magic
.subckt reduce_cell a b c g vdd vss
X0 a g b vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=0.4u pre_layout=0
Cw0 a vss 1.5f
X1 b g a vdd sg13_hv_pmos ad=1p pd=5u as=2p ps=10u w=10u l=0.4u pre_layout=0
X2 a g b vdd sg13_hv_pmos ad=3p pd=12u as=1p ps=5u w=10u l=0.4u pre_layout=0
X3 a c b vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=0.4u pre_layout=0
X4 a g b vss sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=0.4u pre_layout=0
X5 a g c vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=0.4u pre_layout=0
X6 a g b vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=0.45u pre_layout=0
X7 a g b vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=5u l=0.4u pre_layout=0
Cw1 a b 2e-16
X8 vss g c vss sg13_hv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=4u l=0.45u ng=2 pre_layout=0
X9 c g vss vss sg13_hv_nmos ad=0.3p pd=1.5u as=0.6p ps=4u w=4u l=0.45u ng=2 pre_layout=0
X10 a b vss rppd l=6.4u w=1u b=0
X11 a b vss rppd l=6.4u w=1u b=0
X12 c vss cap_cmim l=40u w=80u
X13 a g b vss npn13g2 nx=10
X14 a g b vss npn13g2 nx=10
Cw2 g vss 0.25f
Cw3 c vss 1.2e-15
Rfloat0 b 0 1e15
.ends reduce_cell
