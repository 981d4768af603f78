* Bench-only light source for photons timed from rearm. The behavioural
* sources model the light and its timing, never the channel.

* held_level: rearm high with the anode under V_EX - RD*I_L, the first moment
* a photon can carry the latch current
bheld_level held_level 0 v = (v(xchannel.rearm) > {vq/2} && v(anode) < {vex - 0.5}) ? 1 : 0

* time since held_level rose and since it fell, 1 V per ns
* since_fall leans toward 1000 V so that it has an operating point, which
* leaves it 1% short 20 ns after a fall, and it is cleared within a few ps
bsince_rise 0 since_rise i = v(held_level) > 0.5 && time > 1n ? 1m : -10m * v(since_rise)
csince_rise since_rise 0 1p
bsince_fall 0 since_fall i = v(held_level) < 0.5 ? 1u * (1000 - v(since_fall)) : -v(since_fall)
csince_fall since_fall 0 1p

* rearm count, in volts: rearm_count settles to one more than rearm_done while
* held_level is high, and rearm_done follows it while held_level is low, so
* rearm_done steps by exactly one at the end of each rearm. Both are cleared
* for the first nanosecond, because the latches' operating point may hold
* rearm high.
brearm_count 0 rearm_count i = time < 1n ? -v(rearm_count) : (v(held_level) > 0.5 ? 50m * (v(rearm_done) + 1 - v(rearm_count)) : 0)
crearm_count rearm_count 0 1p
rrearm_count rearm_count 0 1g
brearm_done 0 rearm_done i = time < 1n ? -v(rearm_done) : (v(held_level) < 0.5 ? 50m * (v(rearm_count) - v(rearm_done)) : 0)
crearm_done rearm_done 0 1p
rrearm_done rearm_done 0 1g

* window: since_rise copied while held_level is high in the rearm that follows
* done earlier ones and kept after it, which is that rearm's time from the
* crossing to its end, 1 V per ns. It is cleared for the first nanosecond, as
* the rearm count is.
.subckt quaspad_window held_level since_rise rearm_done window done=0
bwindow 0 window i = time < 1n ? -v(window) : ((v(held_level) > 0.5 && abs(v(rearm_done) - {done}) < 0.5) ? v(since_rise) - v(window) : 0)
cwindow window 0 1p
rwindow window 0 1g
.ends quaspad_window

* a 0.1 ns photon fraction * window after held_level rises in the rearm that
* follows done earlier ones
.subckt quaspad_held_light held_level since_rise window rearm_done photon done=1 fraction=0
bphoton 0 photon i = 1m * (v(held_level) > 0.5 ? 1 : 0) * (abs(v(rearm_done) - {done}) < 0.5 ? 1 : 0) * (v(since_rise) >= {fraction} * v(window) ? 1 : 0) * (v(since_rise) < {fraction} * v(window) + 0.1 ? 1 : 0)
.ends quaspad_held_light

* a 0.1 ns photon delay_ns after the end of rearm number done
.subckt quaspad_rearmed_light held_level since_fall rearm_done photon done=1 delay_ns=0.5
bphoton 0 photon i = 1m * (v(held_level) < 0.5 ? 1 : 0) * (abs(v(rearm_done) - {done}) < 0.5 ? 1 : 0) * (v(since_fall) >= {delay_ns} ? 1 : 0) * (v(since_fall) < {delay_ns + 0.1} ? 1 : 0)
.ends quaspad_rearmed_light
