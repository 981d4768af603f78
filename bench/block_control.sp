quaspad control block bench: three photons, set, release and rearm timing
.include ../circuits/quaspad_control.spice
.param vex=3.0 vq=3.3

* supplies
vvq vq 0 {vq}
vvdd vdd 0 {vdd}

* block
xcontrol detect timeout out quench_n busy hold rearm vq vdd 0 quaspad_control

* loads: pull-up gate and wire, shifter input, reset and blanking gates, timer input
cquench quench_n 0 35f
cbusy busy 0 5f
crearm rearm 0 45f
chold hold 0 10f

* latches start clear
.ic v(quench_n)={vq} v(xcontrol.recovery_n)={vq}

* Bench-only stand-ins below this line. The anode, the shifter and the timer
* are emulated by behavioural sources so that the block can be timed alone.

* photons: one at rest, one 0.2 ns after the first rearm rises, one in the
* second hold-off
vphoton_rest photon_rest 0 pwl(0 0 2n 0 2.01n 1 2.1n 1 2.11n 0 60n 0 60.01n 1 60.1n 1 60.11n 0)
brearm_copy rearm_copy 0 v=(v(rearm) > v(vq)/2 ? 1 : 0)
trearm_02 rearm_copy 0 rearm_02 0 z0=50 td=0.2n
rrearm_02 rearm_02 0 50
bsecond_done 0 second_done i=(v(rearm_02) > 0.5 ? (1 - v(second_done)) : 0)
csecond_done second_done 0 1p
bsecond_copy second_copy 0 v=v(second_done)
tsecond_done second_copy 0 second_done_late 0 z0=50 td=0.1n
rsecond_done second_done_late 0 50
bphoton photon 0 v=max(v(photon_rest), (v(rearm_02) > 0.5 && v(second_done_late) < 0.5) ? 1 : 0)

* anode: high from a photon until rearm has been on for 0.4 ns, and held
* high when a photon lands during rearm
trearm_04 rearm_copy 0 rearm_04 0 z0=50 td=0.4n
rrearm_04 rearm_04 0 50
bheld 0 held i=(v(photon) > 0.5 && v(rearm_copy) > 0.5) ? (1 - v(held)) : (v(rearm_copy) < 0.5 ? -v(held) : 0)
cheld held 0 1p
banode 0 anode_high i=(v(photon) > 0.5) ? (1 - v(anode_high)) : ((v(rearm_copy) > 0.5 && v(rearm_04) > 0.5 && v(held) < 0.5) ? -v(anode_high) : 0)
canode anode_high 0 1p

* sense: detect is blanked while rearm is high, and a held anode crosses the
* trip point 0.3 ns after rearm falls
bblank_copy blank_copy 0 v=v(rearm_copy)
trearm_03 blank_copy 0 rearm_03 0 z0=50 td=0.3n
rrearm_03 rearm_03 0 50
bsense sense_high 0 v=(v(anode_high) > 0.5 && v(rearm_copy) < 0.5 && v(rearm_03) < 0.5) ? 1 : 0

* DC paths for the flag capacitors
rheld held 0 1g
ranode anode_high 0 1g
rsecond second_done 0 1g

* shifter: out follows busy after 0.3 ns
bbusy_copy busy_copy 0 v=(v(busy) > v(vq)/2 ? 1 : 0)
tshifter busy_copy 0 busy_late 0 z0=50 td=0.3n
rshifter busy_late 0 50

* timer: timeout rises 36 ns after hold rises and falls 0.5 ns after it falls
btimer 0 ramp i=(v(hold) > v(vdd)/2) ? 1p/36n : -v(ramp)
cramp ramp 0 1p
rramp ramp 0 1g
bexpired expired 0 v=(v(ramp) > 1 ? 1 : 0)
texpired expired 0 expired_late 0 z0=50 td=0.5n
rexpired expired_late 0 50

* drivers: 100 ps edges through 1.5 kOhm
bdetect_level detect_level 0 v={vq}*v(sense_high)
bout_level out_level 0 v=v(vdd)*v(busy_late)
btimeout_level timeout_level 0 v=v(vdd)*max(v(expired), v(expired_late))
rdetect_edge detect_level detect_edge 45
cdetect_edge detect_edge 0 1p
rout_edge out_level out_edge 45
cout_edge out_edge 0 1p
rtimeout_edge timeout_level timeout_edge 45
ctimeout_edge timeout_edge 0 1p
bdetect_drive detect_drive 0 v=v(detect_edge)
bout_drive out_drive 0 v=v(out_edge)
btimeout_drive timeout_drive 0 v=v(timeout_edge)
rdetect detect_drive detect 1.5k
rout out_drive out 1.5k
rtimeout timeout_drive timeout 1.5k

.tran 5p 150n

.control
run
let detect_x = v(detect)/v(vq)
let quench_x = v(quench_n)/v(vq)
let rearm_x = v(rearm)/v(vq)
let busy_x = v(busy)/v(vq)

* every measure starts from a sentinel, so a missed event prints no figure
let detect_rise = -1
let quench_fall = -1
let quench_rise = -1
let rearm_rise = -1
let rearm_fall = -1
let rearm_rise2 = -1
let rearm_fall2 = -1
let quench_fall2 = -1
let rearm_start = -1
meas tran detect_rise when detect_x=0.5 rise=1
meas tran quench_fall when quench_x=0.5 fall=1
meas tran quench_rise when quench_x=0.5 rise=1
meas tran rearm_rise when rearm_x=0.5 rise=1
meas tran rearm_fall when rearm_x=0.5 fall=1
meas tran quench_fall2 when quench_x=0.5 fall=2
meas tran rearm_rise2 when rearm_x=0.5 rise=2
meas tran rearm_fall2 when rearm_x=0.5 fall=2
meas tran rearm_start when rearm_x=0.1 rise=1

* busy rising edges over the whole run
let busy_high = busy_x gt 0.5
let points = length(busy_high)
let busy_step = busy_high[1,points-1] - busy_high[0,points-2]
let busy_up = busy_step gt 0.5
let busy_count = mean(busy_up)*length(busy_up)

* rest current after the second count
meas tran i_vq_avg avg i(vvq) from=120n to=150n
meas tran i_vdd_avg avg i(vvdd) from=120n to=150n

if detect_rise > 0 and quench_fall > 0
  let t_set_ns = (quench_fall - detect_rise)*1e9
  print t_set_ns
else
  echo "t_set_ns not measured: detect or quench_n edge missing"
end
if quench_rise > 0 and rearm_rise > 0
  let t_release_to_rearm_ns = (rearm_rise - quench_rise)*1e9
  print t_release_to_rearm_ns
else
  echo "t_release_to_rearm_ns not measured: quench_n or rearm edge missing"
end
if rearm_rise > 0 and rearm_fall > 0 and quench_fall2 > 0
  let t_rearm_held_ns = (rearm_fall - rearm_rise)*1e9
  let t_retrigger_ns = (quench_fall2 - rearm_fall)*1e9
  print t_rearm_held_ns t_retrigger_ns
else
  echo "t_rearm_held_ns not measured: rearm or second quench_n edge missing"
end
if rearm_rise2 > 0 and rearm_fall2 > 0
  let t_rearm_ns = (rearm_fall2 - rearm_rise2)*1e9
  print t_rearm_ns
else
  echo "t_rearm_ns not measured: second rearm pulse missing"
end
if rearm_start > 0
  meas tran quench_at_rearm find quench_x at=rearm_start
  let pullup_vsg_at_rearm_v = (1 - quench_at_rearm)*v(vq)[0]
  print pullup_vsg_at_rearm_v
else
  echo "pullup_vsg_at_rearm_v not measured: rearm edge missing"
end
print busy_count
let i_rest_na = -1e9*(i_vq_avg + i_vdd_avg)
let i_rest_vq_na = -1e9*i_vq_avg
let i_rest_vdd_na = -1e9*i_vdd_avg
print i_rest_na i_rest_vq_na i_rest_vdd_na
.endc
.end
