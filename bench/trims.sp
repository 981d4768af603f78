* quaspad trims: every dt and th code counts, with dead time and trip point in order

.include channel_rig.sp
.include supplies.sp
.csparam vdd_now = {vdd}
.csparam vq_now = {vq}
.csparam vex_now = {vex}

iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0)

.tran 5p 80n

.control
save v(monitor) v(out) v(anode) v(xchannel.detect)

* dt codes from shortest to longest: -4 .. 3, as the unsigned three bits 4 5 6 7 0 1 2 3
set dt_runs = ( )
foreach bits 4 5 6 7 0 1 2 3
  let dt2_bit = floor($bits / 4)
  let dt1_bit = floor($bits / 2) - 2 * dt2_bit
  let dt0_bit = $bits - 2 * floor($bits / 2)
  alterparam code_dt2 = $&dt2_bit
  alterparam code_dt1 = $&dt1_bit
  alterparam code_dt0 = $&dt0_bit
  alterparam code_th1 = 0
  alterparam code_th0 = 0
  reset
  run
  set dt_runs = ( $dt_runs $curplot )
end

* th codes from lowest to highest: -2 .. 1, as the unsigned two bits 2 3 0 1
set th_runs = ( )
foreach bits 2 3 0 1
  let th1_bit = floor($bits / 2)
  let th0_bit = $bits - 2 * th1_bit
  alterparam code_dt2 = 0
  alterparam code_dt1 = 0
  alterparam code_dt0 = 0
  alterparam code_th1 = $&th1_bit
  alterparam code_th0 = $&th0_bit
  reset
  run
  set th_runs = ( $th_runs $curplot )
end

* The edge script loads as a circuit of its own, so every run is made before it is first used.
set errors_so_far = 0
set dead_before = 0
foreach run_plot $dt_runs
  setplot $run_plot
  meas tran v_rest avg v(anode) from=2n to=4.9n
  meas tran onset when v(monitor)=0.1 rise=1
  let back_level = v_rest + 0.05 * vex_now
  meas tran back when v(anode)=$&back_level fall=1 td=$&onset
  let t_dead_ns = (back - onset) * 1e9
  let edge_signal = v(out)
  let edge_level = vdd_now / 2
  let edge_from = 0
  let edge_to = 80n
  source bench/edges.ctl
  let code_errors = abs(edge_count - 1)
  if t_dead_ns <= $dead_before
    let code_errors = code_errors + 1
  end
  let errors_now = $errors_so_far + code_errors
  set errors_so_far = "$&errors_now"
  set dead_before = "$&t_dead_ns"
  echo "dt run $run_plot: dead time $&t_dead_ns ns, out edges $&edge_count"
end

set trip_before = -1
foreach run_plot $th_runs
  setplot $run_plot
  let detect_level = vq_now / 2
  meas tran detect_rise when v(xchannel.detect)=$&detect_level rise=1
  meas tran v_trip find v(anode) at=$&detect_rise
  let v_trip_mv = v_trip * 1e3
  let edge_signal = v(out)
  let edge_level = vdd_now / 2
  let edge_from = 0
  let edge_to = 80n
  source bench/edges.ctl
  let code_errors = abs(edge_count - 1)
  if v_trip_mv <= $trip_before
    let code_errors = code_errors + 1
  end
  let errors_now = $errors_so_far + code_errors
  set errors_so_far = "$&errors_now"
  set trip_before = "$&v_trip_mv"
  echo "th run $run_plot: anode at detect $&v_trip_mv mV, out edges $&edge_count"
end

let errors = $errors_so_far
print errors
.endc
