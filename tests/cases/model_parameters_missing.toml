# crossing_ns is missing
corner = "tt"
sense_delay_ns = 1.0
rc_ns = 43.28085123
k = 0.5
comparator_delay_ns = 1.0
rearm_ns = 1.0
