* quaspad supply current at 1 Mcount/s, avalanche charge excluded

.include channel_rig.sp
.include supplies.sp

* four photons at 1 us spacing
iphoton 0 photon pwl(0 0 500n 0 500.02n 1m 500.12n 1m 500.14n 0
+ 1500n 0 1500.02n 1m 1500.12n 1m 1500.14n 0
+ 2500n 0 2500.02n 1m 2500.12n 1m 2500.14n 0
+ 3500n 0 3500.02n 1m 3500.12n 1m 3500.14n 0)

.tran 1n 4.2u

.control
run
meas tran q_vq integ i(vvq) from=100n to=4.1u
meas tran q_vdd integ i(vvdd) from=100n to=4.1u
meas tran counts_seen when v(monitor)=0.1 rise=4
let i_avg_ua = -(q_vq + q_vdd) / 4u * 1e6
print i_avg_ua
.endc
