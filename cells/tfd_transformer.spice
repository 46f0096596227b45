.subckt tfd_transformer emit fb gnd

* lumped, each winding q = 10 at 2.44 GHz from a fixed series loss
* l1 re-centred on the real-part match after rload grew, s11 at ss_hot the worst
.param lprimary=0.58n
.param turns=0.80
.param coupling=0.4
.param lsecondary={lprimary*turns*turns/(coupling*coupling)}
lprimary emit p1 {lprimary}
rprimary p1 gnd {2*3.14159265*2.44e9*lprimary/10}
lsecondary fb s1 {lsecondary}
rsecondary s1 gnd {2*3.14159265*2.44e9*lsecondary/10}
kfeedback lprimary lsecondary {coupling}
.ends tfd_transformer
