* quaspad steady supplies and SPAD bias
vvq vq 0 {vq}
vvdd vdd 0 {vdd}
vcathode cathode 0 {vbd + vex}

* Both latches start clear, because a mismatch sample can put the busy latch's
* operating point on its balance point.
.ic v(xchannel.quench_n)={vq} v(xchannel.xcontrol.recovery_n)={vq}
