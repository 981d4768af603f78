* quaspad active reset
.subckt quaspad_reset anode rearm vss
* 770 Ohm on at vq 3.0 V, ff 85 C (630 Ohm tt); no wider, to hold the turn-off kick down
xswitch anode rearm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
.ends quaspad_reset
