* quaspad active reset
.subckt quaspad_reset anode rearm vss
* 14 um in two fingers on one drain, 160 Ohm on at tt and 210 Ohm at slow_hot.
* The saturation current takes the anode from vq through V_EX - RD*I_L within
* 0.2 ns of rearm rising, which leaves most of a rearm pulse of at most 1 ns
* for a photon to land in, and a held avalanche sits near 0.1 V, far under the
* trip point. Its turn-off charge is taken up by the dummy in the sense block.
xswitch anode rearm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=0.58 ps=15.16
.ends quaspad_reset
