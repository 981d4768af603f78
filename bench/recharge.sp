* quaspad recharge: anode distance from rest 5 ns after rearm rises

.include channel_rig.sp
.include supplies.sp
.csparam vex_now = {vex}
.csparam vq_now = {vq}

iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0)

.tran 5p 80n

.control
run
meas tran v_rest avg v(anode) from=2n to=4.9n
let rearm_level = vq_now / 2
meas tran rearm_rise when v(xchannel.rearm)=$&rearm_level rise=1
let sample_time = rearm_rise + 5n
meas tran v_after find v(anode) at=$&sample_time
let recovery_pct = 100 * abs(v_after - v_rest) / vex_now
print recovery_pct

* reset turn-off kick: the anode against rest 5 ns after rearm rises, and its
* deepest dip once rearm has fallen
meas tran rearm_fall when v(xchannel.rearm)=$&rearm_level fall=1
meas tran v_dip min v(anode) from=$&rearm_fall to=$&sample_time
let kick_mv = (v_after - v_rest) * 1e3
let kick_dip_mv = (v_rest - v_dip) * 1e3
print kick_mv kick_dip_mv
.endc
