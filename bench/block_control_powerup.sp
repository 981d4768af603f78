quaspad control block power-up bench: supplies ramp in either order, then one detect
.include ../circuits/quaspad_control.spice
.param vex=3.0 vq=3.3
.param ramp_order=0

* supplies: ramp_order 0 brings vdd up first, 1 brings vq up first
* Each ramps over 10 us, and the first stays alone at full for 1 us.
.param vq_first={ramp_order}
.param vdd_start={0.1u + vq_first*11u}
.param vq_start={0.1u + (1 - vq_first)*11u}
vvq vq 0 pwl(0 0 {vq_start} 0 {vq_start + 10u} {vq})
vvdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})

* block
xcontrol detect timeout out quench_n busy hold rearm vq vdd 0 quaspad_control

* loads: pull-up gate and wire, shifter input, reset and blanking gates, timer input
cquench quench_n 0 35f
cbusy busy 0 5f
crearm rearm 0 45f
chold hold 0 10f

* inputs idle at 0 V, then one detect pulse 1 us after both supplies are up
vdetect detect_drive 0 pwl(0 0 22.2u 0 22.2001u {vq} 22.25u {vq} 22.2501u 0)
rdetect detect_drive detect 1.5k
vtimeout timeout_drive 0 0
rtimeout timeout_drive timeout 1.5k

* Bench-only stand-in for the shifter: out follows busy, scaled to vdd.
bout_level out_level 0 v=(v(busy) > v(vq)/2 && v(vq) > 1 ? v(vdd) : 0)
rout_edge out_level out_edge 45
cout_edge out_edge 0 1p
bout_drive out_drive 0 v=v(out_edge)
rout out_drive out 1.5k

.tran 1n 22.4u

.control
run

* errors: busy, rearm or hold above half its full supply during the ramp
let vq_full = v(vq)[length(v(vq))-1]
let vdd_full = v(vdd)[length(v(vdd))-1]
let ramp = time lt 22.1e-6
let busy_high = (v(busy) gt vq_full/2) * ramp
let rearm_high = (v(rearm) gt vq_full/2) * ramp
let hold_high = (v(hold) gt vdd_full/2) * ramp
let points = length(ramp)
let busy_step = busy_high[1,points-1] - busy_high[0,points-2]
let rearm_step = rearm_high[1,points-1] - rearm_high[0,points-2]
let hold_step = hold_high[1,points-1] - hold_high[0,points-2]
let busy_up = mean(busy_step gt 0.5)*(points-1) + busy_high[0]
let rearm_up = mean(rearm_step gt 0.5)*(points-1) + rearm_high[0]
let hold_up = mean(hold_step gt 0.5)*(points-1) + hold_high[0]
let powerup_errors = busy_up + rearm_up + hold_up
print powerup_errors busy_up rearm_up hold_up

* peaks during the ramp, and how far quench_n lags vq
let busy_max_v = vecmax(v(busy)*ramp)
let rearm_max_v = vecmax(v(rearm)*ramp)
let hold_max_v = vecmax(v(hold)*ramp)
let quench_lag_max_v = vecmax((v(vq) - v(quench_n))*ramp)
print busy_max_v rearm_max_v hold_max_v quench_lag_max_v

* the block counts once supplies are good
let after = time gt 22.1e-6
let busy_after = (v(busy) gt vq_full/2) * after
let counted = vecmax(busy_after)
print counted
.endc
.end
