kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "quench_time"
figure = "quench.t_quench_ns"
max = 2.5
unit = "ns"

[[spec]]
name = "threshold_sigma"
figure = "threshold.v_trip_mv"
samples = 30
statistic = "sigma"
max = 25
unit = "mV"

[[spec]]
name = "dead_time_short"
figure = "deadtime_short.t_dead_ns"
min = 14
max = 26
unit = "ns"
stretch = true

[[spec]]
name = "supply_current"
figure = "power.i_avg_ua"
max = 20
unit = "uA"
