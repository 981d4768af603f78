* quaspad dead time: onset to the anode back within 5% of vex after rearm

.include channel_rig.sp
.include supplies.sp
.csparam vex_now = {vex}

iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0)

.tran 5p 80n

.control
run
meas tran v_rest avg v(anode) from=2n to=4.9n
meas tran onset when v(monitor)=0.1 rise=1
let back_level = v_rest + 0.05 * vex_now
meas tran back when v(anode)=$&back_level fall=1 td=$&onset
let t_dead_ns = (back - onset) * 1e9
print t_dead_ns
.endc
