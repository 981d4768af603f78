* quaspad threshold sense
.subckt quaspad_sense anode detect rearm th0 th1 vq vdd vss

* input clamp
* native with its gate at vdd, so the input holds near vdd while the anode is at vq
xclamp anode vdd input vss sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the input keeps up with the anode once rearm ends

* first inverter pull-up
* weak: sets the trip point against three legs, 22 to 46 uA while the input is clamped
xload first input vq vq sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* blanking during rearm
* The PMOS holds first high against all five legs with the input clamped, so
* detect is low during rearm and the stage is already idle when rearm ends.
xblank_inv_p rearm_n rearm vq vq sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ blanking and dummy gates, and their wire
xblank_inv_n rearm_n rearm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xblank first rearm_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ twice the earlier width with the legs doubled; four fingers, two drains on first

* reset charge dummy
* Drain and source both on the anode, so it takes up the channel charge that
* the reset drops there when it turns off. It sits here because this block
* already has the inverted rearm. A half-size dummy (7 um) leaves the anode
* about 27 mV above rest, so its width was set by simulation instead.
xdummy anode rearm_n anode vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ within 4 mV of rest 5 ns after rearm rises, every corner

* native pull-down legs
* Every leg has the same series switch, even the ones that are always on, so
* the legs match and each trim step moves the trip point by a whole leg. The
* switch is twice its native's width, so it adds little to the leg.
* Legs of 2.2 um and a pull-up of 0.84 um, twice the earlier pair at the same
* ratio, so the trip point stays and first falls faster after a held photon's
* rearm ends.
* native l=1 (not 0.9) for less leakage at rest, worst at ff 85 C
xnative0 first input leg0 vss sky130_fd_pr__nfet_05v0_nvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
xswitch0 leg0 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnative1 first input leg1 vss sky130_fd_pr__nfet_05v0_nvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
xswitch1 leg1 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* leg on while th0 is low
xnative2 first input leg2 vss sky130_fd_pr__nfet_05v0_nvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
xswitch2 leg2 th0_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two legs on while th1 is high
xnative3 first input leg3 vss sky130_fd_pr__nfet_05v0_nvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
xswitch3 leg3 th1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnative4 first input leg4 vss sky130_fd_pr__nfet_05v0_nvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
xswitch4 leg4 th1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* th0 inverter
xth0p th0_n th0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xth0n th0_n th0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
* drives the control's busy set gate and about 13 fF of drawn wire
xoutp detect first vq vq sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutn detect first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

.ends quaspad_sense
