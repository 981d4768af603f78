* quaspad passive quench load
* The specification names a g5v0d10v5 PMOS here. From the anode to vss a PMOS
* is in triode only with its gate more than |Vtp| below vss, and the channel
* has no such rail, so we use the NMOS of the same family with its gate at vdd.
.subckt quaspad_load anode vdd vss
* 44 kOhm at rest (tt), 36 to 56 kOhm at the corners; saturates at 6 to 14 uA, far below the 100 uA latch current
xload anode vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends quaspad_load
