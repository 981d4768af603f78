* quaspad counting: one out edge for each avalanche over a fixed photon pattern

.include channel_rig.sp
.include supplies.sp
.include rearm_photon.sp
.csparam vdd_now = {vdd}

* photons at rest (5 ns, 220 ns) and inside the hold-off (25 ns)
iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0
+ 25n 0 25.02n 1m 25.12n 1m 25.14n 0
+ 220n 0 220.02n 1m 220.12n 1m 220.14n 0)

* one photon 0.2 ns into the first rearm
vrearm_window rearm_window 0 pwl(0 0 10n 0 10.1n 1 58n 1 58.1n 0)
xrearm_light rearm_level photon rearm_window quaspad_rearm_light delay=0.2n

* a photon 0.5 ns after each rearm that ends before 150 ns, just after the
* diode is armed again (bench-only level of rearm falling)
brearm_low rearm_low 0 v = v(xchannel.rearm) < {vq/2} ? 1 : 0
vrearm_end_window rearm_end_window 0 pwl(0 0 10n 0 10.1n 1 150n 1 150.1n 0)
xrearmed_light rearm_low photon rearm_end_window quaspad_rearm_light delay=0.5n

.tran 5p 290n

.control
save v(monitor) v(out) i(vvq)
run

* avalanches and out edges
let edge_signal = v(monitor)
let edge_level = 0.1
let edge_from = 0
let edge_to = 290n
source bench/edges.ctl
let avalanches = edge_count
let edge_signal = v(out)
let edge_level = vdd_now / 2
source bench/edges.ctl
let out_edges = edge_count

* exactly one out edge for each avalanche, before the next one starts
let count_errors = abs(out_edges - avalanches)
let k = 2
while k <= avalanches
  meas tran next_onset when v(monitor)=0.1 rise=$&k
  let edge_to = next_onset
  source bench/edges.ctl
  if abs(edge_count - (k - 1)) > 0.5
    let count_errors = count_errors + 1
  end
  let k = k + 1
end

* photons at rest must both fire
let edge_signal = v(monitor)
let edge_level = 0.1
let edge_from = 4.9n
let edge_to = 7n
source bench/edges.ctl
let rest_first = edge_count
let edge_from = 219.9n
let edge_to = 222n
source bench/edges.ctl
let rest_last = edge_count
if rest_first < 0.5
  let count_errors = count_errors + 1
end
if rest_last < 0.5
  let count_errors = count_errors + 1
end

let i_vq_peak_ma = -vecmin(i(vvq)) * 1e3
print avalanches out_edges i_vq_peak_ma count_errors
.endc
