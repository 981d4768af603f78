* quaspad channel: one SPAD quench-and-reset pixel

.include quaspad_load.spice
.include quaspad_pullup.spice
.include quaspad_reset.spice
.include quaspad_sense.spice
.include quaspad_control.spice
.include quaspad_shifter.spice
.include quaspad_timer.spice

.subckt quaspad_channel anode out dt0 dt1 dt2 th0 th1 vq vdd vss

* anode side
xload anode vdd vss quaspad_load
xpullup anode quench_n vq quaspad_pullup
xreset anode rearm vss quaspad_reset
xsense anode detect rearm th0 th1 vq vdd vss quaspad_sense

* latches, hold-off and output
xcontrol detect timeout out quench_n busy hold rearm vq vdd vss quaspad_control
xtimer hold timeout dt0 dt1 dt2 vdd vss quaspad_timer
xshifter busy out vdd vss quaspad_shifter

.ends quaspad_channel
