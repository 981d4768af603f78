* quaspad active reset
.subckt quaspad_reset anode rearm vss
* 310 Ohm on at tt and 380 Ohm at vq 3.0 V, ff 85 C. A held avalanche then sits at
* 0.2 V or less (0.26 V at 85 C with vq 3.0 V), below the trip point, and the 2.5 mA saturation current
* brings the anode from vq to the trip point within 0.45 ns at the three
* corners. The turn-off kick leaves the anode about 27 mV below rest 5 ns after
* rearm starts at those corners, just inside the 30 mV budget.
xswitch anode rearm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends quaspad_reset
