* Bench-only light source: one photon a set delay after a level rises (here
* rearm rising or falling), while window is high. The delay lines and behavioural sources model the light,
* not the channel.

brearm_level rearm_level 0 v = v(xchannel.rearm) > {vq/2} ? 1 : 0

.subckt quaspad_rearm_light rearm_level photon window delay=0.2n
tdelay_a rearm_level 0 rearm_late 0 z0=50 td={delay}
rdelay_a rearm_late 0 50
bdelay_buffer rearm_late_buffered 0 v = v(rearm_late)
tdelay_b rearm_late_buffered 0 rearm_later 0 z0=50 td=0.1n
rdelay_b rearm_later 0 50
bphoton 0 photon i = 1m * v(window) * (v(rearm_late) > 0.5 ? 1 : 0) * (v(rearm_later) < 0.5 ? 1 : 0)
.ends quaspad_rearm_light
