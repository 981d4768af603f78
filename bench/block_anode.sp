* quaspad anode side: SPAD, load, pull-up, reset, sense and shifter
.include ../circuits/quaspad_load.spice
.include ../circuits/quaspad_pullup.spice
.include ../circuits/quaspad_reset.spice
.include ../circuits/quaspad_sense.spice
.include ../circuits/quaspad_shifter.spice
.include spad.sp
.param vex=3.0 vq=3.3 vdd=1.8 vbd=12
.param active=1 photon_at=10n
.csparam excess = {vex}
.csparam rest_from = {photon_at - 4n}
.csparam rest_to = {photon_at - 0.1n}
.csparam out_low = {0.1 * vdd}
.csparam out_high = {0.9 * vdd}

* supplies, one source for each block so the currents can be told apart
vcathode cathode 0 {vbd + vex}
vvq_pullup vq_pullup 0 {vq}
vvq_sense vq_sense 0 {vq}
vvdd_load vdd_load 0 {vdd}
vvdd_sense vdd_sense 0 {vdd}
vvdd_shifter vdd_shifter 0 {vdd}
vvdd_next vdd_next 0 {vdd}
vhalf_vq half_vq 0 {vq / 2}
vvq_control vq_control 0 {vq}

* detector and photon
xspad cathode anode photon monitor quaspad_spad vbd={vbd}
iphoton 0 photon pwl(0 0 {photon_at} 0 {photon_at + 20p} 1m {photon_at + 120p} 1m {photon_at + 140p} 0)

* anode blocks; the load's return is sensed
xload anode vdd_load load_return quaspad_load
vload_return load_return 0 0
xpullup anode quench_n vq_pullup quaspad_pullup
xreset anode rearm 0 quaspad_reset
xsense anode detect rearm th0 th1 vq_sense vdd_sense 0 quaspad_sense
xshifter busy out vdd_shifter 0 quaspad_shifter

* untrimmed
rth0 th0 0 10k
rth1 th1 0 10k

* control stand-in: 0.6 ns after the photon, 38 ns of hold-off, then 1 ns of rearm
* with active=0 quench_n never falls, which leaves the passive path alone
.param close_at = {photon_at + 0.6n} open_at = {photon_at + 38.6n}
.param rearm_at = {photon_at + 38.9n} rearm_end = {photon_at + 39.9n}
vquench_n quench_n_drive 0 pwl(0 {vq} {close_at} {vq} {close_at + 100p} {vq * (1 - active)} {open_at} {vq * (1 - active)} {open_at + 100p} {vq})
rquench_n quench_n_drive quench_n 2k
vbusy busy_drive 0 pwl(0 0 {close_at} 0 {close_at + 100p} {vq} {open_at} {vq} {open_at + 100p} 0)
rbusy busy_drive busy 2k
vrearm rearm_drive 0 pwl(0 0 {rearm_at} 0 {rearm_at + 100p} {vq} {rearm_end} {vq} {rearm_end + 100p} 0)
rrearm rearm_drive rearm 2k

* control input on detect, g5v0d10v5 inverter, and its wire
xcontrolp control_in detect vq_control vq_control sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xcontroln control_in detect 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
cwire_detect detect 0 3f

* next stage on out, a flip-flop clock pin, and its wire
xnext out next_d 0 0 vdd_next vdd_next next_q sky130_fd_sc_hd__dfxtp_1
vnext_d next_d 0 0
cwire_out out 0 10f

.tran 2p 60n

.control
run

* onset and quench
meas tran onset when v(monitor)=0.1 rise=1
meas tran quenched when v(monitor)=0.1 fall=1
let t_quench_ns = (quenched - onset) * 1e9

* sense
meas tran detected when v(detect)=v(half_vq) rise=1
let t_detect_ns = (detected - onset) * 1e9

* load current while the avalanche runs
let i_load = i(vload_return)
meas tran i_load_peak max i_load from=$&onset to=$&quenched
let i_load_peak_ua = i_load_peak * 1e6

* recharge, 5 ns after rearm rises
meas tran rearm_rise when v(rearm)=v(half_vq) rise=1
meas tran v_rest find v(anode) at=$&rest_to
let recharge_at = rearm_rise + 5n
meas tran v_recharged find v(anode) at=$&recharge_at
let recovery_pct = 100 * abs(v_recharged - v_rest) / excess

* supply current at rest, before the photon
let i_supplies = -(i(vvq_pullup) + i(vvq_sense) + i(vvdd_load) + i(vvdd_sense) + i(vvdd_shifter))
meas tran i_rest avg i_supplies from=$&rest_from to=$&rest_to
let i_rest_na = i_rest * 1e9

* detect release after rearm rises
meas tran released when v(detect)=v(half_vq) fall=1
let t_release_ns = (released - rearm_rise) * 1e9

* sense current from vq while its input is clamped, edges left out
let hold_from = onset + 2n
let hold_to = onset + 38n
meas tran i_sense_hold avg i(vvq_sense) from=$&hold_from to=$&hold_to
let i_sense_hold_ua = -i_sense_hold * 1e6

* out edges, 10 to 90 percent
meas tran out_rise trig v(out) val=$&out_low rise=1 targ v(out) val=$&out_high rise=1
meas tran out_fall trig v(out) val=$&out_high fall=1 targ v(out) val=$&out_low fall=1
let out_rise_ns = out_rise * 1e9
let out_fall_ns = out_fall * 1e9

print t_quench_ns t_detect_ns recovery_pct i_load_peak_ua i_rest_na
print t_release_ns i_sense_hold_ua out_rise_ns out_fall_ns
.endc
.end
