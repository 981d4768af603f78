include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "rearm_width"
figure = "quench.rearm_ns"
min = 0.5
max = 1.0
unit = "ns"
