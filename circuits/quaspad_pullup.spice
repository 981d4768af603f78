* quaspad active quench pull-up
.subckt quaspad_pullup anode quench_n vq
* 1.0 kOhm on at vq 3.0 V, ff 85 C (850 Ohm tt); two fingers share one drain to keep the anode light
xswitch anode quench_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=8.4 l=0.5 nf=2 ad=1.22 as=2.44 pd=0.58 ps=9.56
.ends quaspad_pullup
