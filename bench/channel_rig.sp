* quaspad channel rig: SPAD, trim pins and the next stage

.include ../circuits/quaspad_channel.spice
.include spad.sp

.param vex=3.0 vq=3.3 vbd=12
.param code_dt0=0 code_dt1=0 code_dt2=0 code_th0=0 code_th1=0

* detector and channel
xspad cathode anode photon monitor quaspad_spad vbd={vbd}
xchannel anode out dt0 dt1 dt2 th0 th1 vq vdd 0 quaspad_channel

* static trim pins through 10 kOhm
vdt0 dt0_drive 0 {code_dt0 * vdd}
rdt0 dt0_drive dt0 10k
vdt1 dt1_drive 0 {code_dt1 * vdd}
rdt1 dt1_drive dt1 10k
vdt2 dt2_drive 0 {code_dt2 * vdd}
rdt2 dt2_drive dt2 10k
vth0 th0_drive 0 {code_th0 * vdd}
rth0 th0_drive th0 10k
vth1 th1_drive 0 {code_th1 * vdd}
rth1 th1_drive th1 10k

* next stage: a flip-flop clocked by out
xnext out next_d 0 0 vdd vdd next_q sky130_fd_sc_hd__dfxtp_1
vnext_d next_d 0 0
