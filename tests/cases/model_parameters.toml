# hand-made parameters: ramp of 30 ns (R·C = 30 ns/ln 2 at k = 1/2), dead time 33 ns, held from 32.5 ns
corner = "tt"
sense_delay_ns = 1.0
rc_ns = 43.28085123
k = 0.5
comparator_delay_ns = 1.0
rearm_ns = 1.0
crossing_ns = 0.5
