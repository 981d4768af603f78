* quaspad level shifter, vq to vdd
.subckt quaspad_shifter busy out vdd vss

* thick input stage on vdd
* takes busy at up to 3.6 V on its gates
xinputp busy_n busy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ its gate drive is only vdd, and out's fall starts the timer's clearing
xinputn busy_n busy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
* about 0.15 ns edges into a flip-flop clock pin and 10 fF of wire at tt
xoutp out busy_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn out busy_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends quaspad_shifter
