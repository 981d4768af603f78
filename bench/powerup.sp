* quaspad power-up: both supply orders with 1 us of each alone, then a photon

.include channel_rig.sp
.csparam vdd_now = {vdd}
.csparam vq_now = {vq}

* ramp_order 0 brings vdd up first, 1 brings vq up first, 2 leaves vq off
.param ramp_order=0
.param vdd_start = {ternary_fcn(ramp_order == 0, 0.1u, 2.1u)}
.param vq_start = {ternary_fcn(ramp_order == 1, 0.1u, 2.1u)}
.param vq_final = {ternary_fcn(ramp_order == 2, 0, vq)}

vvdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 1u} {vdd})
vvq vq 0 pwl(0 0 {vq_start} 0 {vq_start + 1u} {vq_final})

* SPAD bias after vq is up, as the datasheet requires
vcathode cathode 0 pwl(0 0 3.2u 0 3.7u {vbd + vex})

iphoton 0 photon pwl(0 0 4.2u 0 4.20002u 1m 4.20012u 1m 4.20014u 0)

.tran 1n 4.4u

.control
save v(out) v(monitor) v(xchannel.hold) v(xchannel.busy) v(xchannel.rearm)
set order_runs = ( )
foreach order 0 1
  alterparam ramp_order = $order
  reset
  run
  set order_runs = ( $order_runs $curplot )
end

* vq left off with the SPAD biased: recorded, not judged
alterparam ramp_order = 2
reset
run
meas tran vq_off_monitor avg v(monitor) from=4.3u to=4.4u
let vq_off_avalanche_ua = vq_off_monitor * 1e3
set vq_off_current = "$&vq_off_avalanche_ua"

* The edge script loads as a circuit of its own, so every run is made before it is first used.
set errors_so_far = 0
foreach run_plot $order_runs
  setplot $run_plot

  * nothing may rise before the photon
  let edge_from = 0
  let edge_to = 4.2u
  let edge_signal = v(out)
  let edge_level = vdd_now / 2
  source bench/edges.ctl
  let early = edge_count
  let edge_signal = v(xchannel.hold)
  source bench/edges.ctl
  let early = early + edge_count
  let edge_signal = v(xchannel.busy)
  let edge_level = vq_now / 2
  source bench/edges.ctl
  let early = early + edge_count
  let edge_signal = v(xchannel.rearm)
  source bench/edges.ctl
  let early = early + edge_count

  * then exactly one count
  let edge_from = 4.2u
  let edge_to = 4.4u
  let edge_signal = v(out)
  let edge_level = vdd_now / 2
  source bench/edges.ctl
  let order_errors = early + abs(edge_count - 1)
  let errors_now = $errors_so_far + order_errors
  set errors_so_far = "$&errors_now"
  echo "run $run_plot: $&early early edges, $&edge_count out edges after the photon"
end

let errors = $errors_so_far
let vq_off_avalanche_ua = $vq_off_current
print errors vq_off_avalanche_ua
.endc
