* quaspad quench: onset to avalanche current below 100 uA

.include channel_rig.sp
.include supplies.sp
.include rearm_photon.sp
.csparam vex_now = {vex}
.csparam vq_now = {vq}
.csparam vdd_now = {vdd}

* A photon at rest, then an idle rearm 1 that measures the window W from the
* anode falling through V_EX - RD*I_L to the end of rearm, and a photon 10 ns
* after it. Rearms 2 to 4 hold photons 0, W/2 and 0.9*W after the crossing,
* rearm 5 is idle again and a photon lands 50 ps after it ends.
iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0)
xwindow held_level since_rise rearm_done window quaspad_window done=0
xrestart_light held_level since_fall rearm_done photon quaspad_rearmed_light done=1 delay_ns=10
xheld_cross held_level since_rise window rearm_done photon quaspad_held_light done=1 fraction=0
xheld_half held_level since_rise window rearm_done photon quaspad_held_light done=2 fraction=0.5
xheld_late held_level since_rise window rearm_done photon quaspad_held_light done=3 fraction=0.9
xrearmed_light held_level since_fall rearm_done photon quaspad_rearmed_light done=5 delay_ns=0.05

* trip point of a second, idle sense stage on a slow ramp, for the release
* margin
xtrip_sense trip_anode trip_detect 0 th0 th1 vq vdd 0 quaspad_sense
vtrip_ramp trip_ramp 0 pwl(0 0 10n 0 260n 1)
rtrip_ramp trip_ramp trip_anode 1k
xtrip_load_p trip_load trip_detect vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xtrip_load_n trip_load trip_detect 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08

.tran 5p 340n

.control
save v(monitor) v(anode) v(out) v(held_level) v(window) v(xchannel.rearm) v(xchannel.xcontrol.recovery) v(xchannel.xcontrol.recovery_n) v(xchannel.xcontrol.shift_b) v(trip_anode) v(trip_detect)
run
let rearm_level = vq_now / 2
let crossing_level = vex_now - 0.5

* every event starts from a sentinel, so a missing one prints no figure
let rearm_rise_idle = -1
let rearm_fall_idle = -1
let crossing_idle = -1
let rearm_rise_cross = -1
let rearm_fall_cross = -1
let recovery_rise_cross = -1
let crossing_cross = -1
let onset_cross = -1
let end_cross = -1
let recovery_fall_cross = -1
let recovery_n_rise_cross = -1
let shift_b_fall_cross = -1
let rearm_rise_half = -1
let rearm_fall_half = -1
let recovery_rise_half = -1
let crossing_half = -1
let onset_half = -1
let end_half = -1
let recovery_fall_half = -1
let recovery_n_rise_half = -1
let shift_b_fall_half = -1
let rearm_rise_late = -1
let rearm_fall_late = -1
let recovery_rise_late = -1
let crossing_late = -1
let onset_late = -1
let end_late = -1
let recovery_fall_late = -1
let recovery_n_rise_late = -1
let shift_b_fall_late = -1
let rearm_fall_rearmed = -1
let onset_rearmed = -1
let end_rearmed = -1
let monitor_cross = 0
let monitor_half = 0
let monitor_late = 0

* photon at rest
meas tran onset_rest when v(monitor)=0.1 rise=1
meas tran end_rest when v(monitor)=0.1 fall=1
let t_rest_ns = (end_rest - onset_rest) * 1e9

* idle rearm 1: pulse, window and release margin
meas tran rearm_rise_idle when v(xchannel.rearm)=$&rearm_level rise=1
meas tran rearm_fall_idle when v(xchannel.rearm)=$&rearm_level fall=1
meas tran trip_time when v(trip_detect)=$&rearm_level rise=1
meas tran v_trip find v(trip_anode) at=$&trip_time
let v_trip_mv = v_trip * 1e3
print v_trip_mv
let window_seen = 0
if rearm_rise_idle > 0 and rearm_fall_idle > rearm_rise_idle
  meas tran crossing_idle when v(anode)=$&crossing_level fall=1 td=$&rearm_rise_idle
  meas tran v_release_idle find v(anode) at=$&rearm_fall_idle
  let release_margin_mv = (v_trip - v_release_idle) * 1e3
  let rearm_ns = (rearm_fall_idle - rearm_rise_idle) * 1e9
  print release_margin_mv rearm_ns
  let window_at = rearm_fall_idle + 1n
  meas tran window_held find v(window) at=$&window_at
  let window_ns = window_held
  let window_measured_ns = (rearm_fall_idle - crossing_idle) * 1e9
  print window_ns window_measured_ns
  if abs(window_ns - window_measured_ns) < 0.01
    let window_seen = 1
  else
    echo "the light's window differs from the idle rearm's by 10 ps or more, so the held photons are misplaced"
  end
else
  echo "the idle rearm is missing, so the window, the rearm pulse and the release margin were not measured"
end

* Each held photon's rearm is found by its count. Its recovery pulse starts
* before the rearm, and shift_b can only fall after recovery has cleared busy.
meas tran rearm_rise_cross when v(xchannel.rearm)=$&rearm_level rise=2
meas tran rearm_fall_cross when v(xchannel.rearm)=$&rearm_level fall=2
meas tran recovery_rise_cross when v(xchannel.xcontrol.recovery)=$&rearm_level rise=2
meas tran rearm_rise_half when v(xchannel.rearm)=$&rearm_level rise=3
meas tran rearm_fall_half when v(xchannel.rearm)=$&rearm_level fall=3
meas tran recovery_rise_half when v(xchannel.xcontrol.recovery)=$&rearm_level rise=3
meas tran rearm_rise_late when v(xchannel.rearm)=$&rearm_level rise=4
meas tran rearm_fall_late when v(xchannel.rearm)=$&rearm_level fall=4
meas tran recovery_rise_late when v(xchannel.xcontrol.recovery)=$&rearm_level rise=4
meas tran rearm_fall_rearmed when v(xchannel.rearm)=$&rearm_level fall=5

* photon at the crossing, rearm 2
if rearm_rise_cross > 0
  meas tran crossing_cross when v(anode)=$&crossing_level fall=1 td=$&rearm_rise_cross
  meas tran recovery_fall_cross when v(xchannel.xcontrol.recovery)=$&rearm_level fall=1 td=$&rearm_rise_cross
  meas tran recovery_n_rise_cross when v(xchannel.xcontrol.recovery_n)=$&rearm_level rise=1 td=$&rearm_rise_cross
end
if recovery_rise_cross > 0
  meas tran shift_b_fall_cross when v(xchannel.xcontrol.shift_b)=$&rearm_level fall=1 td=$&recovery_rise_cross
end
if crossing_cross > 0
  let onset_from = crossing_cross - 1n
  meas tran onset_cross when v(monitor)=0.1 rise=1 td=$&onset_from
end
if onset_cross > 0
  meas tran end_cross when v(monitor)=0.1 fall=1 td=$&onset_cross
end
if rearm_fall_cross > 0
  meas tran monitor_cross find v(monitor) at=$&rearm_fall_cross
end

* photon W/2 after the crossing, rearm 3
if rearm_rise_half > 0
  meas tran crossing_half when v(anode)=$&crossing_level fall=1 td=$&rearm_rise_half
  meas tran recovery_fall_half when v(xchannel.xcontrol.recovery)=$&rearm_level fall=1 td=$&rearm_rise_half
  meas tran recovery_n_rise_half when v(xchannel.xcontrol.recovery_n)=$&rearm_level rise=1 td=$&rearm_rise_half
end
if recovery_rise_half > 0
  meas tran shift_b_fall_half when v(xchannel.xcontrol.shift_b)=$&rearm_level fall=1 td=$&recovery_rise_half
end
if crossing_half > 0
  let onset_from = crossing_half - 1n
  meas tran onset_half when v(monitor)=0.1 rise=1 td=$&onset_from
end
if onset_half > 0
  meas tran end_half when v(monitor)=0.1 fall=1 td=$&onset_half
end
if rearm_fall_half > 0
  meas tran monitor_half find v(monitor) at=$&rearm_fall_half
end

* photon 0.9*W after the crossing, rearm 4
if rearm_rise_late > 0
  meas tran crossing_late when v(anode)=$&crossing_level fall=1 td=$&rearm_rise_late
  meas tran recovery_fall_late when v(xchannel.xcontrol.recovery)=$&rearm_level fall=1 td=$&rearm_rise_late
  meas tran recovery_n_rise_late when v(xchannel.xcontrol.recovery_n)=$&rearm_level rise=1 td=$&rearm_rise_late
end
if recovery_rise_late > 0
  meas tran shift_b_fall_late when v(xchannel.xcontrol.shift_b)=$&rearm_level fall=1 td=$&recovery_rise_late
end
if crossing_late > 0
  let onset_from = crossing_late - 1n
  meas tran onset_late when v(monitor)=0.1 rise=1 td=$&onset_from
end
if onset_late > 0
  meas tran end_late when v(monitor)=0.1 fall=1 td=$&onset_late
end
if rearm_fall_late > 0
  meas tran monitor_late find v(monitor) at=$&rearm_fall_late
end

* photon 50 ps after the idle rearm 5
if rearm_fall_rearmed > 0
  meas tran onset_rearmed when v(monitor)=0.1 rise=1 td=$&rearm_fall_rearmed
end
if onset_rearmed > 0
  meas tran end_rearmed when v(monitor)=0.1 fall=1 td=$&onset_rearmed
end

* Every held photon must land inside its rearm and still carry more than
* 100 uA when the rearm falls.
let held_kept = window_seen
if end_cross < 0 or end_half < 0 or end_late < 0
  let held_kept = 0
  echo "a held photon's avalanche never fell below 100 uA, so t_quench_ns is not printed"
end
if onset_cross < 0 or onset_cross > rearm_fall_cross or monitor_cross <= 0.1
  let held_kept = 0
  echo "photon lost: the photon at the crossing was not held until rearm fell"
end
if onset_half < 0 or onset_half > rearm_fall_half or monitor_half <= 0.1
  let held_kept = 0
  echo "photon lost: the photon W/2 after the crossing was not held until rearm fell"
end
if onset_late < 0 or onset_late > rearm_fall_late or monitor_late <= 0.1
  let held_kept = 0
  echo "photon lost: the photon 0.9*W after the crossing was not held until rearm fell"
end

* held photons: landing, quench time and its split at the end of rearm
if held_kept > 0.5
  let landing_cross_ns = (onset_cross - crossing_cross) * 1e9
  let landing_half_ns = (onset_half - crossing_half) * 1e9
  let landing_late_ns = (onset_late - crossing_late) * 1e9
  print landing_cross_ns landing_half_ns landing_late_ns
  let i_held_cross_ua = monitor_cross * 1e3
  let i_held_half_ua = monitor_half * 1e3
  let i_held_late_ua = monitor_late * 1e3
  print i_held_cross_ua i_held_half_ua i_held_late_ua
  let t_held_cross_ns = (end_cross - onset_cross) * 1e9
  let t_held_half_ns = (end_half - onset_half) * 1e9
  let t_held_late_ns = (end_late - onset_late) * 1e9
  print t_rest_ns t_held_cross_ns t_held_half_ns t_held_late_ns
  let rearm_after_crossing_cross_ns = (rearm_fall_cross - crossing_cross) * 1e9
  let rearm_after_crossing_half_ns = (rearm_fall_half - crossing_half) * 1e9
  let rearm_after_crossing_late_ns = (rearm_fall_late - crossing_late) * 1e9
  print rearm_after_crossing_cross_ns rearm_after_crossing_half_ns rearm_after_crossing_late_ns
  let response_cross_ns = (end_cross - rearm_fall_cross) * 1e9
  let response_half_ns = (end_half - rearm_fall_half) * 1e9
  let response_late_ns = (end_late - rearm_fall_late) * 1e9
  print response_cross_ns response_half_ns response_late_ns
end

* Recovery release and the timer's clearing against the end of each rearm.
* The busy set waits for recovery_n, and recovery follows it through a light
* inverter, so both are printed.
if recovery_fall_cross > 0 and rearm_fall_cross > 0
  let recovery_delay_cross_ns = (recovery_fall_cross - rearm_fall_cross) * 1e9
  print recovery_delay_cross_ns
end
if recovery_n_rise_cross > 0 and rearm_fall_cross > 0
  let recovery_n_delay_cross_ns = (recovery_n_rise_cross - rearm_fall_cross) * 1e9
  print recovery_n_delay_cross_ns
end
if recovery_fall_half > 0 and rearm_fall_half > 0
  let recovery_delay_half_ns = (recovery_fall_half - rearm_fall_half) * 1e9
  print recovery_delay_half_ns
end
if recovery_n_rise_half > 0 and rearm_fall_half > 0
  let recovery_n_delay_half_ns = (recovery_n_rise_half - rearm_fall_half) * 1e9
  print recovery_n_delay_half_ns
end
if recovery_fall_late > 0 and rearm_fall_late > 0
  let recovery_delay_late_ns = (recovery_fall_late - rearm_fall_late) * 1e9
  print recovery_delay_late_ns
end
if recovery_n_rise_late > 0 and rearm_fall_late > 0
  let recovery_n_delay_late_ns = (recovery_n_rise_late - rearm_fall_late) * 1e9
  print recovery_n_delay_late_ns
end
if shift_b_fall_cross > 0 and rearm_fall_cross > 0
  let timeout_lead_cross_ns = (rearm_fall_cross - shift_b_fall_cross) * 1e9
  print timeout_lead_cross_ns
end
if shift_b_fall_half > 0 and rearm_fall_half > 0
  let timeout_lead_half_ns = (rearm_fall_half - shift_b_fall_half) * 1e9
  print timeout_lead_half_ns
end
if shift_b_fall_late > 0 and rearm_fall_late > 0
  let timeout_lead_late_ns = (rearm_fall_late - shift_b_fall_late) * 1e9
  print timeout_lead_late_ns
end

* The photon after rearm 5 must give exactly one avalanche and one out edge,
* as a photon at rest does.
let rearmed_single = 0
if end_rearmed > 0
  let edge_from = rearm_fall_rearmed
  let edge_to = 340n
  let edge_signal = v(monitor)
  let edge_level = 0.1
  source bench/edges.ctl
  let rearmed_avalanches = edge_count
  let edge_signal = v(out)
  let edge_level = vdd_now / 2
  source bench/edges.ctl
  let rearmed_out_edges = edge_count
  print rearmed_avalanches rearmed_out_edges
  let landing_rearmed_ns = (onset_rearmed - rearm_fall_rearmed) * 1e9
  let t_rearmed_ns = (end_rearmed - onset_rearmed) * 1e9
  print landing_rearmed_ns t_rearmed_ns
  if abs(rearmed_avalanches - 1) < 0.5 and abs(rearmed_out_edges - 1) < 0.5
    let rearmed_single = 1
  else
    echo "the photon after rearm 5 did not give exactly one avalanche and one out edge"
  end
else
  echo "the photon after rearm 5 gave no avalanche"
end

if held_kept > 0.5 and rearmed_single > 0.5
  let worse_a = t_rest_ns
  let worse_b = t_held_cross_ns
  source bench/worse.ctl
  let worse_a = worse
  let worse_b = t_held_half_ns
  source bench/worse.ctl
  let worse_a = worse
  let worse_b = t_held_late_ns
  source bench/worse.ctl
  let worse_a = worse
  let worse_b = t_rearmed_ns
  source bench/worse.ctl
  let t_quench_ns = worse
  print t_quench_ns
end
.endc
