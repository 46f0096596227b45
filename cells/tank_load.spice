.subckt tank_load tank vsw gnd

* rload in rsil, its +3100 ppm/K offsets gm's fall when hot; long enough for 1.5 dB
* over the gain limit with rsil 14% low at bcs against slow transistors
xrload vsw tank gnd rsil w=6u l=58.8u
xctank tank vsw cap_cmim w=42u l=42u
.ends tank_load
