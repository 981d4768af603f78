* quaspad hold-off timer alone: two hold-offs, the second 1.5 ns after the first ends

.include ../circuits/quaspad_timer.spice

.param vex=3.0 vq=3.3
.param vdt0=0 vdt1=0 vdt2=0
.csparam vdd_now = {vdd}

vvdd vdd 0 {vdd}

* hold from the control block, through its output resistance
vhold hold_source 0 pwl(0 0 5n 0 5.1n {vdd} 60n {vdd} 60.1n 0 61.5n 0 61.6n {vdd} 120n {vdd} 120.1n 0)
rhold hold_source hold 1k

* static trim pins
vdt0 dt0_source 0 {vdt0*vdd}
vdt1 dt1_source 0 {vdt1*vdd}
vdt2 dt2_source 0 {vdt2*vdd}
rdt0 dt0_source dt0 10k
rdt1 dt1_source dt1 10k
rdt2 dt2_source dt2 10k

xdut hold timeout dt0 dt1 dt2 vdd 0 quaspad_timer

* control input: one thick gate and its wire
xnext 0 timeout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_timeout timeout 0 3f

.tran 10p 130n

.control
save v(hold) v(timeout) v(xdut.hold_b) v(xdut.ramp) v(xdut.tap) i(vvdd)
run
let half = vdd_now / 2

* edges; a missing one stops the run with an error
meas tran hold_up1 when v(hold)=$&half rise=1 > /dev/null
meas tran hold_down1 when v(hold)=$&half fall=1 > /dev/null
meas tran hold_up2 when v(hold)=$&half rise=2 > /dev/null
meas tran timeout_up1 when v(timeout)=$&half rise=1 td=$&hold_up1 > /dev/null
meas tran timeout_up2 when v(timeout)=$&half rise=1 td=$&hold_up2 > /dev/null
meas tran i_hold avg i(vvdd) from=$&hold_up1 to=$&hold_down1 > /dev/null

* parts of the first hold-off: switches, ramp to the tap, comparator
* The ramp can lead the tap for a moment as the switches close, so the
* crossing is looked for from 1 ns after the switches.
meas tran switches_on1 when v(xdut.hold_b)=$&half fall=1 td=$&hold_up1 > /dev/null
let gap = v(xdut.ramp) - v(xdut.tap)
let search_from = switches_on1 + 1n
meas tran crossing1 when gap=0 rise=1 td=$&search_from > /dev/null
meas tran v_tap find v(xdut.tap) at=$&crossing1 > /dev/null
meas tran i_idle avg i(vvdd) from=4n to=4.9n > /dev/null

* A timeout that only comes with the second hold must not pass as the first.
if timeout_up1 < hold_down1
  let t_holdoff_ns = (timeout_up1 - hold_up1) * 1e9
  print t_holdoff_ns
  if crossing1 < timeout_up1
    let t_switches_ns = (switches_on1 - hold_up1) * 1e9
    let t_ramp_ns = (crossing1 - switches_on1) * 1e9
    let t_comparator_ns = (timeout_up1 - crossing1) * 1e9
    let v_tap_mv = v_tap * 1e3
    print t_switches_ns t_ramp_ns t_comparator_ns v_tap_mv
  else
    echo "error: the ramp passed the tap only after timeout"
  end
else
  echo "error: no timeout during the first hold"
end
let t_holdoff2_ns = (timeout_up2 - hold_up2) * 1e9
print t_holdoff2_ns

let i_hold_ua = -i_hold * 1e6
let i_idle_na = -i_idle * 1e9
print i_hold_ua
print i_idle_na
.endc
