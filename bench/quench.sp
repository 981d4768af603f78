* quaspad quench: onset to avalanche current below 100 uA

.include channel_rig.sp
.include supplies.sp
.include rearm_photon.sp
.csparam vex_now = {vex}

* a photon at rest, then one 0.2 ns into the first rearm
iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0)
vrearm_window rearm_window 0 pwl(0 0 10n 0 10.1n 1 58n 1 58.1n 0)

.tran 5p 110n

.control
run

* photon at rest
meas tran onset_rest when v(monitor)=0.1 rise=1
meas tran end_rest when v(monitor)=0.1 fall=1
let t_rest_ns = (end_rest - onset_rest) * 1e9

* photon held by the reset, where the diode was armed again in time
let onset_rearm = -1
let end_rearm = -1
meas tran onset_rearm when v(monitor)=0.1 rise=2
meas tran end_rearm when v(monitor)=0.1 fall=2
let rearm_photon_fired = 0
let t_rearm_ns = 0
if onset_rearm > 0
  let rearm_photon_fired = 1
  let t_rearm_ns = (end_rearm - onset_rearm) * 1e9
end
let worse_a = t_rest_ns
let worse_b = t_rearm_ns
source bench/worse.ctl
let t_quench_ns = worse
print t_rest_ns t_rearm_ns rearm_photon_fired t_quench_ns
.endc
