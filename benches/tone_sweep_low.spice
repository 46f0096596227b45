ennead-front low gain: a 2.44 GHz tone stepped up from -10 dBm available until the gain has fallen 1 dB, at most to +20 dBm

.include $ROOT/cells/lna.spice
.include $ROOT/benches/supplies.spice

ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 0
rgain gain_drive gain 1k

* peak emf of the tone, set level by level from .control
venvelope envelope 0 dc 0.2

.param freq=2.44g
bsrc src 0 v = v(envelope)*sin(2*pi*freq*time)
rsource src rf_in 50
rload rf_out 0 50

.include $ROOT/cells/lna_top.spice

* klu, named in the log, which the measure checks
.option klu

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

* levels in dBm available, 1 dB apart from +4 dBm; compose reads a bare negative value
* after another as a subtraction, so it is bracketed
compose levels values (-10) 0 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
let emf = 2*sqrt(2*50*1e-3*10^(levels/10))
let count = length(levels)
let window = 12/2.44e9
let index = 0
let extensions = 0
let value = emf[0]
alter venvelope dc = $&value

* each level is held for two windows and then one window more at a time until the
* last two agree within 0.01 dB, because the channels' and Q1's dc blocks charge
* for tens of ns once a junction conducts; 40 extra windows at most
let stop_at = 2*window + 1n
let stop_by = stop_at + 15p
stop when time > $&stop_at when time < $&stop_by

* each pause is bounded to 15 ps, more than the largest step, so that none has to be
* deleted. delete also drops the saves in mid-run, and a run at ss_hot that used delete all
* aborted in malloc. a pause met again inside its 15 ps is resumed at once

* ngspice logs the first pause as 'Too many iterations without convergence'. the run
* resumes from it, and its first level settles like the others
tran 10p 5u 0 10p
while index < count
  let now = time[length(time)-1]
  if now < stop_at
    resume
  else
    let early_from = now - 2*window
    let late_from = now - window
    meas tran early_i integ out_i from=$&early_from to=$&late_from
    meas tran early_q integ out_q from=$&early_from to=$&late_from
    meas tran late_i integ out_i from=$&late_from to=$&now
    meas tran late_q integ out_q from=$&late_from to=$&now
    let early = sqrt(early_i^2 + early_q^2)
    let late = sqrt(late_i^2 + late_q^2)
    let drift = abs(db(late/early))
    if drift > 0.01
      if extensions >= 40
        let level = levels[index]
        echo the level at $&level dBm has not settled
        break
      end
      let extensions = extensions + 1
      let stop_at = now + window
    else
      let gain = db(2*late/window/(value/2))
      if index = 0
        let gain_small = gain
      end
      * a little past the measure's 1 dB, so that both find the same bracketing levels
      if abs(gain - gain_small) >= 1.05
        break
      end
      let index = index + 1
      if index = count
        break
      end
      let value = emf[index]
      alter venvelope dc = $&value
      let extensions = 0
      let stop_at = now + 2*window + 1n
    end
    let stop_by = stop_at + 15p
    stop when time > $&stop_at when time < $&stop_by
    resume
  end
end
wrdata tone_sweep.txt out_i out_q v(envelope)

* the last level, where the gain has fallen or the sweep ended
let now = time[length(time)-1]
let late_from = now - window
meas tran rf_out_min_v min v(rf_out) from=$&late_from to=$&now
meas tran rf_out_max_v max v(rf_out) from=$&late_from to=$&now
meas tran q1_be_max_v max q1_be from=$&late_from to=$&now
meas tran q1_bc_max_v max q1_bc from=$&late_from to=$&now
meas tran q1_cs_max_v max q1_cs from=$&late_from to=$&now
meas tran q6_be_max_v max q6_be from=$&late_from to=$&now
meas tran bypass_db_max_v max bypass_db from=$&late_from to=$&now
meas tran shunt_db_max_v max shunt_db from=$&late_from to=$&now
meas tran bypass_gs_min_v min bypass_gs from=$&late_from to=$&now
meas tran shunt_gs_min_v min shunt_gs from=$&late_from to=$&now
.endc
.end
