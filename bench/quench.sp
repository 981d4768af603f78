* quaspad quench: onset to avalanche current below 100 uA

.include channel_rig.sp
.include supplies.sp
.include rearm_photon.sp
.csparam vex_now = {vex}
.csparam vq_now = {vq}

* a photon at rest, then one photon in each of the next three rearms, 0, 0.2
* and 0.5 ns after the anode falls through V_EX - RD*I_L, and a fourth rearm
* with no photon
iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0)
xheld_0ps held_level since_rise rearm_done photon quaspad_held_light done=0 delay_ns=0
xheld_200ps held_level since_rise rearm_done photon quaspad_held_light done=1 delay_ns=0.2
xheld_500ps held_level since_rise rearm_done photon quaspad_held_light done=2 delay_ns=0.5

* trip point of a second, idle sense stage on a slow ramp, for the release
* margin
xtrip_sense trip_anode trip_detect 0 th0 th1 vq vdd 0 quaspad_sense
vtrip_ramp trip_ramp 0 pwl(0 0 10n 0 260n 1)
rtrip_ramp trip_ramp trip_anode 1k
xtrip_load_p trip_load trip_detect vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xtrip_load_n trip_load trip_detect 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08

.tran 5p 270n

.control
save v(monitor) v(anode) v(xchannel.rearm) v(trip_anode) v(trip_detect)
run
let rearm_level = vq_now / 2

* every event starts from a sentinel, so a missing one prints no figure
let onset_0ps = -1
let end_0ps = -1
let onset_200ps = -1
let end_200ps = -1
let onset_500ps = -1
let end_500ps = -1
let rearm_fall_idle = -1
let rearm_rise_idle = -1

* photon at rest
meas tran onset_rest when v(monitor)=0.1 rise=1
meas tran end_rest when v(monitor)=0.1 fall=1
let t_rest_ns = (end_rest - onset_rest) * 1e9

* held photons, one avalanche each after the one at rest
meas tran onset_0ps when v(monitor)=0.1 rise=2
meas tran end_0ps when v(monitor)=0.1 fall=2
meas tran onset_200ps when v(monitor)=0.1 rise=3
meas tran end_200ps when v(monitor)=0.1 fall=3
meas tran onset_500ps when v(monitor)=0.1 rise=4
meas tran end_500ps when v(monitor)=0.1 fall=4

* rearm pulses: the first three hold a photon, the fourth is idle
meas tran rearm_fall_0ps when v(xchannel.rearm)=$&rearm_level fall=1
meas tran rearm_fall_200ps when v(xchannel.rearm)=$&rearm_level fall=2
meas tran rearm_fall_500ps when v(xchannel.rearm)=$&rearm_level fall=3
meas tran rearm_rise_idle when v(xchannel.rearm)=$&rearm_level rise=4
meas tran rearm_fall_idle when v(xchannel.rearm)=$&rearm_level fall=4

* avalanche current as each held photon's rearm ends
meas tran monitor_0ps find v(monitor) at=$&rearm_fall_0ps
meas tran monitor_200ps find v(monitor) at=$&rearm_fall_200ps
meas tran monitor_500ps find v(monitor) at=$&rearm_fall_500ps
let i_held_0ps_ua = monitor_0ps * 1e3
let i_held_200ps_ua = monitor_200ps * 1e3
let i_held_500ps_ua = monitor_500ps * 1e3
print i_held_0ps_ua i_held_200ps_ua i_held_500ps_ua

* release margin: that trip point less the anode when rearm ends
meas tran trip_time when v(trip_detect)=$&rearm_level rise=1
meas tran v_trip find v(trip_anode) at=$&trip_time
meas tran v_release_0ps find v(anode) at=$&rearm_fall_0ps
meas tran v_release_200ps find v(anode) at=$&rearm_fall_200ps
meas tran v_release_500ps find v(anode) at=$&rearm_fall_500ps
let worse_a = v_release_0ps
let worse_b = v_release_200ps
source bench/worse.ctl
let worse_a = worse
let worse_b = v_release_500ps
source bench/worse.ctl
let v_trip_mv = v_trip * 1e3
let held_release_margin_mv = (v_trip - worse) * 1e3
print v_trip_mv held_release_margin_mv
if rearm_fall_idle > 0
  meas tran v_release_idle find v(anode) at=$&rearm_fall_idle
  let release_margin_mv = (v_trip - v_release_idle) * 1e3
  let rearm_ns = (rearm_fall_idle - rearm_rise_idle) * 1e9
  print release_margin_mv rearm_ns
else
  echo "the fourth rearm pulse is missing, so the release margin was not measured"
end

* quench times
let held_seen = 1
if end_500ps < 0
  let held_seen = 0
  echo "a held photon gave no avalanche, so t_quench_ns is not printed"
else
  let t_held_0ps_ns = (end_0ps - onset_0ps) * 1e9
  let t_held_200ps_ns = (end_200ps - onset_200ps) * 1e9
  let t_held_500ps_ns = (end_500ps - onset_500ps) * 1e9
  print t_rest_ns t_held_0ps_ns t_held_200ps_ns t_held_500ps_ns
  let late_photon_spare_ns = (rearm_fall_500ps - onset_500ps) * 1e9
  print late_photon_spare_ns
end

* every held photon must still carry the latch current when its rearm ends
let held_kept = held_seen
if monitor_0ps <= 0.1
  let held_kept = 0
  echo "photon lost: the photon 0 ns after the crossing carried no more than 100 uA when rearm fell"
end
if monitor_200ps <= 0.1
  let held_kept = 0
  echo "photon lost: the photon 0.2 ns after the crossing carried no more than 100 uA when rearm fell"
end
if monitor_500ps <= 0.1
  let held_kept = 0
  echo "photon lost: the photon 0.5 ns after the crossing carried no more than 100 uA when rearm fell"
end

if held_kept > 0.5
  let worse_a = t_rest_ns
  let worse_b = t_held_0ps_ns
  source bench/worse.ctl
  let worse_a = worse
  let worse_b = t_held_200ps_ns
  source bench/worse.ctl
  let worse_a = worse
  let worse_b = t_held_500ps_ns
  source bench/worse.ctl
  let t_quench_ns = worse
  print t_quench_ns
end
.endc
