* quaspad one photon at rest: anode, avalanche current, rearm and out for the datasheet

.include channel_rig.sp
.include supplies.sp
.csparam vex_now = {vex}

iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0)

.tran 5p 70n

.control
set num_threads=1
save v(anode) v(monitor) v(out) v(xchannel.rearm)
run

* figures quoted beside the plot
meas tran v_rest avg v(anode) from=2n to=4.9n
meas tran onset when v(monitor)=0.1 rise=1
meas tran quenched when v(monitor)=0.1 fall=1
let back_level = v_rest + 0.05 * vex_now
meas tran back when v(anode)=$&back_level fall=1 td=$&onset
let t_quench_ns = (quenched - onset) * 1e9
let t_dead_ns = (back - onset) * 1e9
print t_quench_ns t_dead_ns

* waveforms into the run folder, one time column with names
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata photon.dat v(anode) v(monitor) v(out) v(xchannel.rearm)
.endc
