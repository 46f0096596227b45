matched 3 dB pi attenuator, S parameters to Touchstone
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50

* pi section for a power ratio of exactly 2
rshunt1 in 0 291.421356
rseries in out 17.677670
rshunt2 out 0 291.421356

.control
set num_threads=1
sp lin 51 0.1g 20g
let Rbase = 50
wrs2p stability.s2p
.endc
.end
