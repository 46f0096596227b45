.subckt tank_load tank vsw gnd

* rload in rsil, its +3100 ppm/K offsets gm's fall when hot
xrload vsw tank gnd rsil w=6u l=58.8u

* resonates the 2.5 nH winding with q2, q6 and the wiring at 2.44 GHz, centred on the
* lowest gain corner (slow transistors, fast passives, cold)
xctank tank vsw cap_cmim w=32u l=32u
.ends tank_load
