* quaspad sense trip point on a slow anode ramp
.include ../circuits/quaspad_sense.spice
.param vex=3.0 vq=3.3 vdd=1.8 code_th0=0 code_th1=0

* supplies
vvq vq 0 {vq}
vvdd vdd 0 {vdd}
vhalf half 0 {vq/2}

* anode ramp, 1.2 mV/ns
vramp ramp 0 pwl(0 0 10n 0 1010n 1.2)
rsource ramp anode 1k

* trim code, untrimmed by default
vth0 th0_drive 0 {code_th0 * vdd}
vth1 th1_drive 0 {code_th1 * vdd}
rth0 th0_drive th0 10k
rth1 th1_drive th1 10k

* rearm held low by the control's driver
rrearm rearm 0 1k

xsense anode detect rearm th0 th1 vq vdd 0 quaspad_sense

* control input, g5v0d10v5 inverter, and its wire
xloadp load_out detect vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xloadn load_out detect 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
cwire detect 0 3f

.tran 0.5n 1050n
.control
run
meas tran t_trip when v(detect)=v(half) rise=1
meas tran v_trip find v(anode) at=$&t_trip
let v_trip_mv = 1000 * v_trip
print v_trip_mv
.endc
.end
