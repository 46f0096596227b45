.subckt gain_switch_inductors shunt_top match_foot shunt_foot

* lumped windings with their leads, q = 10 at 2.44 GHz from a fixed series loss, between the
* gain switch's pins; lmatch stays in and centres the high-gain match, which the core leaves
* capacitive at the band's low edge, and is no smaller because it also raises the tfd loop's
* gain near 1.2 GHz (7.2 dB of margin left at ff_hot); lshunt joins it in low gain, so that
* both tune out the core's input, about 1.6 pF behind cin with the core off
.param lmatch=12n lshunt=3.0n
lmatch shunt_top match_loss {lmatch}
rmatch_loss match_loss match_foot {2*3.14159265*2.44e9*lmatch/10}
lshunt shunt_top shunt_loss {lshunt}
rshunt_loss shunt_loss shunt_foot {2*3.14159265*2.44e9*lshunt/10}
.ends gain_switch_inductors
