* quaspad counting: one out edge for each avalanche over a fixed photon pattern, and the pixel counter's count of them

.include channel_rig.sp
.include supplies.sp
.include rearm_photon.sp
.csparam vdd_now = {vdd}
.csparam vq_now = {vq}
.csparam vex_now = {vex}

* photons at rest (5 ns) and inside the hold-off (25 ns)
iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0
+ 25n 0 25.02n 1m 25.12n 1m 25.14n 0)

* The pattern follows the rearm pulses, so it holds for any dead time.
* Rearm 1 is idle and measures the window W from the anode falling through
* V_EX - RD*I_L to the end of rearm, and 20 ns with no photon follow it before
* a photon at rest. Rearm 2 holds a photon 0.9*W after the crossing, rearm 3 is
* followed by a photon 50 ps after it ends, just after re-arm, and rearm 4 by
* no photon to the end of the run.
xwindow held_level since_rise rearm_done window quaspad_window done=0
xrest_light held_level since_fall rearm_done photon quaspad_rearmed_light done=1 delay_ns=20
xheld_light held_level since_rise window rearm_done photon quaspad_held_light done=1 fraction=0.9
xrearmed_light held_level since_fall rearm_done photon quaspad_rearmed_light done=3 delay_ns=0.05

* pixel counter on out, in Icarus through d_cosim
* The frame runs from the clk edge at 1 ns to the one at 301 ns and is sampled
* 60 ns later. The count is then shifted out at 2 ns a bit to keep the run short.
vclk_frame clk clk_shift pulse(0 {vdd} 1n 50p 50p 9.95n 20n 19)
vclk_shift clk_shift 0 pulse(0 {vdd} 373n 50p 50p 0.95n 2n 12)
vreset reset_n 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 0.5n 0 0.55n {vdd})
venable enable 0 pwl(0 {vdd} 291n {vdd} 291.05n 0)
vcount_shift count_shift 0 pwl(0 0 372n 0 372.05n {vdd})
acounter_in [clk reset_n out enable count_shift] [clk_d reset_n_d out_d enable_d count_shift_d] counter_in
acounter [clk_d reset_n_d out_d enable_d count_shift_d] [count_out_d] counter
acounter_out [count_out_d] [count_out] counter_out
.model counter_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model counter d_cosim simulation="ivlng" sim_args=["quaspad_counter_cosim.vvp"] delay=1p
.model counter_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

.tran 5p 397n

.control
* d_cosim loads the compiled counter at run, so it is built here from rtl/
shell iverilog -g2012 -o quaspad_counter_cosim.vvp $ROOT/tb/quaspad_counter_cosim.sv $ROOT/rtl/quaspad_counter.sv
save v(monitor) v(anode) v(out) v(window) v(xchannel.rearm) i(vvq) v(count_out)
run
let rearm_level = vq_now / 2

* avalanches and out edges
let edge_signal = v(monitor)
let edge_level = 0.1
let edge_from = 0
let edge_to = 300n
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

* the photon at rest at 5 ns must fire
let edge_signal = v(monitor)
let edge_level = 0.1
let edge_from = 4.9n
let edge_to = 7n
source bench/edges.ctl
if edge_count < 0.5
  let count_errors = count_errors + 1
  echo "count error: the photon at rest gave no avalanche"
end

* the window that places the held photon, from the idle rearm 1
let rearm_rise_1 = -1
let rearm_end_1 = -1
let crossing_1 = -1
meas tran rearm_rise_1 when v(xchannel.rearm)=$&rearm_level rise=1
meas tran rearm_end_1 when v(xchannel.rearm)=$&rearm_level fall=1
if rearm_rise_1 > 0 and rearm_end_1 > rearm_rise_1
  let crossing_level = vex_now - 0.5
  meas tran crossing_1 when v(anode)=$&crossing_level fall=1 td=$&rearm_rise_1
  let window_at = rearm_end_1 + 1n
  meas tran window_held find v(window) at=$&window_at
  let window_ns = window_held
  let window_measured_ns = (rearm_end_1 - crossing_1) * 1e9
  print window_ns window_measured_ns
  if abs(window_ns - window_measured_ns) >= 0.01
    let count_errors = count_errors + 1
    echo "count error: the light's window differs from the idle rearm's by 10 ps or more"
  end
else
  let count_errors = count_errors + 1
  echo "count error: the idle rearm 1 never ended"
end

* the held photon must still carry the latch current when rearm 2 ends
let rearm_end_2 = -1
meas tran rearm_end_2 when v(xchannel.rearm)=$&rearm_level fall=2
if rearm_end_2 > 0
  meas tran held_monitor find v(monitor) at=$&rearm_end_2
  if held_monitor <= 0.1
    let count_errors = count_errors + 1
    echo "photon lost: the photon 0.9*W into rearm 2 carried no more than 100 uA when rearm fell"
  end
else
  let count_errors = count_errors + 1
  echo "count error: rearm 2 never ended"
end

* no out edge in the 20 ns after rearm 1 and after rearm 4 to the end
let rearm_end_4 = -1
meas tran rearm_end_4 when v(xchannel.rearm)=$&rearm_level fall=4
let edge_signal = v(out)
let edge_level = vdd_now / 2
if rearm_end_1 > 0
  let edge_from = rearm_end_1
  let edge_to = rearm_end_1 + 19.9n
  source bench/edges.ctl
  let quiet_edges = edge_count
else
  let quiet_edges = 1
end
if rearm_end_4 > 0
  let edge_from = rearm_end_4
  let edge_to = 300n
  source bench/edges.ctl
  let quiet_edges = quiet_edges + edge_count
else
  let quiet_edges = quiet_edges + 1
  echo "count error: rearm 4 never ended"
end
let count_errors = count_errors + quiet_edges

* the counter's count against the avalanches
let readout_signal = v(count_out)
let readout_from = 372n
let readout_step = 2n
source bench/count_readout.ctl
let counter_count = readout_count
let counter_errors = readout_errors + abs(readout_count - avalanches)
let count_errors = count_errors + counter_errors

let i_vq_peak_ma = -vecmin(i(vvq)) * 1e3
print avalanches out_edges quiet_edges i_vq_peak_ma counter_count counter_errors count_errors
.endc
