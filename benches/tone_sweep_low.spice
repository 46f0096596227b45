ennead-front low gain: a 2.44 GHz tone stepped from -10 to +16 dBm available for its 1 dB compression point

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 0
rgain gain_drive gain 1k

* peak emf for -10, 0 and +4 to +16 dBm available in 1 dB steps, 0.1 ns between levels.
* levels up to +9 dBm are held 15 ns and the others 60 ns: once a junction conducts on the
* peaks, the dc blocks of the bypass channel and of q1's base charge for tens of ns. the
* measure reads the levels up to the first 1 dB off, each of which must have settled.
* a sweep that stopped level by level with stop when and resume aborted in malloc at some
* corners, so the whole schedule runs in one transient. above +16 dBm the off core's
* follower diode stopped it with timestep too small at ss_hot and ff_hot
venvelope envelope 0 pwl(0n 0.2 15n 0.2 15.1n 0.632456 30.1n 0.632456 30.2n 1.00237 45.2n 1.00237
+ 45.3n 1.12468 60.3n 1.12468 60.4n 1.26191 75.4n 1.26191 75.5n 1.41589 90.5n 1.41589 90.6n 1.58866
+ 105.6n 1.58866 105.7n 1.7825 120.7n 1.7825 120.8n 2 180.8n 2 180.9n 2.24404 240.9n 2.24404
+ 241n 2.51785 301n 2.51785 301.1n 2.82508 361.1n 2.82508 361.2n 3.16979 421.2n 3.16979
+ 421.3n 3.55656 481.3n 3.55656 481.4n 3.99052 541.4n 3.99052)

.param freq=2.44g
bsrc src 0 v = v(envelope)*sin(2*pi*freq*time)
rsource src rf_in 50
rload rf_out 0 50

.include $ROOT/cells/lna_top.spice

* klu, named in the log, which the measure checks
.option klu

* reltol 1e-3 in place of the configuration's 1e-4: the compressed levels ran 2.6 times faster
* at tt, and the small-signal gain moved by 0.04 dB and the 1 dB point by 0.03 dB
.options reltol=1e-3

bout_i out_i 0 v = v(rf_out)*cos(2*pi*freq*time)
bout_q out_q 0 v = v(rf_out)*sin(2*pi*freq*time)

* junctions that must stay off in low gain, as forward voltages
bq1_be q1_be 0 v = v(xcore.base) - v(core_emit)
bq1_bc q1_bc 0 v = v(xcore.base) - v(xcore.sense)
bq1_cs q1_cs 0 v = -v(xcore.sense)
bq6_be q6_be 0 v = v(xcore.xbody.xbuffer.b6) - v(xcore.xbody.xbuffer.e6)
bbypass_db bypass_db 0 v = -min(v(xswitch.bypass_in), v(xswitch.bypass_out))
bshunt_db shunt_db 0 v = -v(switch_shunt_foot)

* gate-source voltage of the on switches, from the lower channel terminal
bbypass_gs bypass_gs 0 v = v(xswitch.bypass_gate) - min(v(xswitch.bypass_in), v(xswitch.bypass_out))
bshunt_gs shunt_gs 0 v = v(xswitch.shunt_gate) - min(v(switch_shunt_foot), 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear
save out_i out_q envelope rf_out q1_be q1_bc q1_cs q6_be bypass_db shunt_db bypass_gs shunt_gs
tran 20p 541.4n 0 20p
wrdata tone_sweep.txt out_i out_q v(envelope)

* the level where the gain has first moved 1 dB, or the top level, from the last window of each
compose ends values 15 30.1 45.2 60.3 75.4 90.5 105.6 120.7 180.8 240.9 301 361.1 421.2 481.3 541.4
compose levels values (-10) 0 4 5 6 7 8 9 10 11 12 13 14 15 16
let emf = 2*sqrt(2*50*1e-3*10^(levels/10))
let window = 12/2.44e9
let count = length(ends)
let index = 0
let found = count - 1
while index < count
  let stop_at = ends[index]*1e-9
  let late_from = stop_at - window
  meas tran late_i integ out_i from=$&late_from to=$&stop_at
  meas tran late_q integ out_q from=$&late_from to=$&stop_at
  let gain = sqrt(late_i^2 + late_q^2)/emf[index]
  if index = 0
    let gain_small = gain
  end
  let change = abs(db(gain/gain_small))
  if change >= 1
    let found = index
    break
  end
  let index = index + 1
end

* junction and gate-source voltages over that level's last window
let stop_at = ends[found]*1e-9
let late_from = stop_at - window
meas tran rf_out_min_v min v(rf_out) from=$&late_from to=$&stop_at
meas tran rf_out_max_v max v(rf_out) from=$&late_from to=$&stop_at
meas tran q1_be_max_v max q1_be from=$&late_from to=$&stop_at
meas tran q1_bc_max_v max q1_bc from=$&late_from to=$&stop_at
meas tran q1_cs_max_v max q1_cs from=$&late_from to=$&stop_at
meas tran q6_be_max_v max q6_be from=$&late_from to=$&stop_at
meas tran bypass_db_max_v max bypass_db from=$&late_from to=$&stop_at
meas tran shunt_db_max_v max shunt_db from=$&late_from to=$&stop_at
meas tran bypass_gs_min_v min bypass_gs from=$&late_from to=$&stop_at
meas tran shunt_gs_min_v min shunt_gs from=$&late_from to=$&stop_at
.endc
.end
