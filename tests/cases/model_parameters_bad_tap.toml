# a tap above the top of the string
corner = "tt"
sense_delay_ns = 1.0
rc_ns = 43.28085123
k = 1.5
comparator_delay_ns = 1.0
rearm_ns = 1.0
crossing_ns = 0.5
