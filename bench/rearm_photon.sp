* Bench-only photon source: one photon 0.2 ns after rearm rises, while
* rearm_window is high. The delay lines and sources here model the light,
* not the channel.

.param rearm_photon_delay=0.2n

brearm_level rearm_level 0 v = v(xchannel.rearm) > {vq/2} ? 1 : 0
tdelay_a rearm_level 0 rearm_late 0 z0=50 td={rearm_photon_delay}
rdelay_a rearm_late 0 50
bdelay_buffer rearm_late_buffered 0 v = v(rearm_late)
tdelay_b rearm_late_buffered 0 rearm_later 0 z0=50 td=0.1n
rdelay_b rearm_later 0 50
bphoton_rearm 0 photon i = 1m * v(rearm_window) * (v(rearm_late) > 0.5 ? 1 : 0) * (v(rearm_later) < 0.5 ? 1 : 0)
