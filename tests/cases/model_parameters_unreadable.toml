corner = "tt"
sense_delay_ns = 1.0
rc_ns 43.28085123
