.subckt tfd_transformer emit fb gnd

* lumped, each winding q = 10 at 2.44 GHz from a fixed series loss; l1 is the winding alone,
* the emitter route being in lna_core_routes
* l1 and n halfway from the design before the routes to the search's least worst-corner s11
* (0.626 nH, 0.768), which would cost 0.4 dB of s21 at ss_bcs_cold
.param lprimary=0.60n
.param turns=0.785
.param coupling=0.4
.param lsecondary={lprimary*turns*turns/(coupling*coupling)}
lprimary emit p1 {lprimary}
rprimary p1 gnd {2*3.14159265*2.44e9*lprimary/10}
lsecondary fb s1 {lsecondary}
rsecondary s1 gnd {2*3.14159265*2.44e9*lsecondary/10}
kfeedback lprimary lsecondary {coupling}
.ends tfd_transformer
