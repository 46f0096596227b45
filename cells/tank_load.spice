.subckt tank_load tank vsw gnd

* rload in rsil, its +3100 ppm/K offsets gm's fall when hot
xrload vsw tank gnd rsil w=6u l=42u
xctank tank vsw cap_cmim w=42u l=42u
.ends tank_load
