* quaspad quench: onset to avalanche current below 100 uA

.include channel_rig.sp
.include supplies.sp
.include rearm_photon.sp
.csparam vex_now = {vex}

* a photon at rest, one 0.2 ns into the first rearm and one 0.1 ns into the second
iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0)
vfirst_window first_window 0 pwl(0 0 10n 0 10.1n 1 58n 1 58.1n 0)
xfirst_light rearm_level photon first_window quaspad_rearm_light delay=0.2n
vsecond_window second_window 0 pwl(0 0 59.5n 0 59.6n 1 115n 1 115.1n 0)
xsecond_light rearm_level photon second_window quaspad_rearm_light delay=0.1n

.tran 5p 170n

.control
run

* photon at rest
meas tran onset_rest when v(monitor)=0.1 rise=1
meas tran end_rest when v(monitor)=0.1 fall=1
let t_rest_ns = (end_rest - onset_rest) * 1e9

* photons held by the reset, where the diode was armed again in time
let held_first_ns = 0
let held_second_ns = 0
let onset_first = -1
let onset_second = -1
meas tran onset_first when v(monitor)=0.1 rise=2
meas tran end_first when v(monitor)=0.1 fall=2
if onset_first > 0
  let held_first_ns = (end_first - onset_first) * 1e9
  meas tran onset_second when v(monitor)=0.1 rise=3
  meas tran end_second when v(monitor)=0.1 fall=3
  if onset_second > 0
    let held_second_ns = (end_second - onset_second) * 1e9
  end
end

let worse_a = t_rest_ns
let worse_b = held_first_ns
source bench/worse.ctl
let worse_a = worse
let worse_b = held_second_ns
source bench/worse.ctl
let t_quench_ns = worse
print t_rest_ns held_first_ns held_second_ns t_quench_ns
.endc
