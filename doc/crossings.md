# Crossings and mismatch runs

| Crossing | threshold_window | quench_time | release_margin | rearm_width | dead_time | dead_time_short | recharge | function |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 439.1 mV | 2.062 ns | 495.5 mV | 0.7319 ns | 31.29 ns | 16.38 ns | 0.1303 % | 0 |
| ss_low_rc | 445.2 mV | 2.283 ns | 503 mV | 0.8632 ns | 31.89 ns | 17.41 ns | 0.3333 % | 0 |
| ff_high_rc | 576.5 mV | 1.973 ns | 639.3 mV | 0.55 ns | 46.74 ns | 21.82 ns | 0.09035 % | 0 |
| vdd_low_vq_high | 590.3 mV | 2.145 ns | 654.4 mV | 0.6286 ns | 47.34 ns | 23.28 ns | 0.08167 % | 0 |
| vdd_high_vq_low | 431.5 mV | 2.041 ns | 487.9 mV | 0.7314 ns | 31.14 ns | 16.05 ns | 0.1323 % | 0 |
| tt_hot_vq_low | 437 mV | 2.168 ns | 494.3 mV | 0.8016 ns | 40.46 ns | 20.52 ns | 0.239 % | 0 |

| Corner, 30 mismatch samples | dead_time | dead_time_sigma | dead_time_short | dead_time_short_sigma |
|---|---|---|---|---|
| slow_hot | 50.52 ns | 0.007873 | 25.1 ns | 0.006962 |
| fast_cold | 28.86 ns | 0.00631 | 14.55 ns | 0.005456 |

| Bench, corner | Dead time over the 30 samples |
|---|---|
| deadtime, slow_hot | 48.88 to 50.8 ns |
| deadtime, fast_cold | 28.41 to 29.27 ns |
| deadtime_short, slow_hot | 24.06 to 24.91 ns |
| deadtime_short, fast_cold | 14.36 to 14.75 ns |

The first table gives each row of the sign-off configuration at the crossings of the specification's
ranges that the five sign-off corners leave out; the second gives the dead time at both codes with 30
mismatch samples at its two extreme corners, whose rows judge the nominal channel and the samples'
sigma, and the third the spread of those samples. A missed row is marked, and each figure is the
worst that its row judged at that corner. The crossings are defined in bench/crossings.toml.
The file was written by `make crossings` (bench/crossings.py) on revision a41e854, from the
commands below. Their full printouts are left in build/crossings/ and are not kept here.
The tables were written again from those printouts by `python3 bench/crossings.py --from-printouts`.

| Command | Result |
|---|---|
| `signoff sim signoff/quaspad.toml deadtime --corner slow_hot --samples 30` | 3 figure lines, 2 rows |
| `signoff sim signoff/quaspad.toml deadtime --corner fast_cold --samples 30` | 3 figure lines, 2 rows |
| `signoff sim signoff/quaspad.toml deadtime_short --corner slow_hot --samples 30` | 3 figure lines, 2 rows |
| `signoff sim signoff/quaspad.toml deadtime_short --corner fast_cold --samples 30` | 3 figure lines, 2 rows |
| `signoff sim bench/crossings.toml threshold --corner fast_hot_low --samples 0` | 1 figure lines, 1 rows |
| `signoff sim bench/crossings.toml threshold --corner ss_low_rc --samples 0` | 1 figure lines, 1 rows |
| `signoff sim bench/crossings.toml threshold --corner ff_high_rc --samples 0` | 1 figure lines, 1 rows |
| `signoff sim bench/crossings.toml threshold --corner vdd_low_vq_high --samples 0` | 1 figure lines, 1 rows |
| `signoff sim bench/crossings.toml threshold --corner vdd_high_vq_low --samples 0` | 1 figure lines, 1 rows |
| `signoff sim bench/crossings.toml threshold --corner tt_hot_vq_low --samples 0` | 1 figure lines, 1 rows |
| `signoff sim bench/crossings.toml block_anode --corner fast_hot_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_anode --corner ss_low_rc --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_anode --corner ff_high_rc --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_anode --corner vdd_low_vq_high --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_anode --corner vdd_high_vq_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_anode --corner tt_hot_vq_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_timer --corner fast_hot_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_timer --corner ss_low_rc --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_timer --corner ff_high_rc --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_timer --corner vdd_low_vq_high --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_timer --corner vdd_high_vq_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_timer --corner tt_hot_vq_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control --corner fast_hot_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control --corner ss_low_rc --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control --corner ff_high_rc --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control --corner vdd_low_vq_high --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control --corner vdd_high_vq_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control --corner tt_hot_vq_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control_powerup --corner fast_hot_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control_powerup --corner ss_low_rc --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control_powerup --corner ff_high_rc --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control_powerup --corner vdd_low_vq_high --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control_powerup --corner vdd_high_vq_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml block_control_powerup --corner tt_hot_vq_low --samples 0` | 1 figure lines, 0 rows |
| `signoff sim bench/crossings.toml quench --corner fast_hot_low --samples 0` | 3 figure lines, 3 rows |
| `signoff sim bench/crossings.toml quench --corner ss_low_rc --samples 0` | 3 figure lines, 3 rows |
| `signoff sim bench/crossings.toml quench --corner ff_high_rc --samples 0` | 3 figure lines, 3 rows |
| `signoff sim bench/crossings.toml quench --corner vdd_low_vq_high --samples 0` | 3 figure lines, 3 rows |
| `signoff sim bench/crossings.toml quench --corner vdd_high_vq_low --samples 0` | 3 figure lines, 3 rows |
| `signoff sim bench/crossings.toml quench --corner tt_hot_vq_low --samples 0` | 3 figure lines, 3 rows |
| `signoff sim bench/crossings.toml deadtime --corner fast_hot_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime --corner ss_low_rc --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime --corner ff_high_rc --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime --corner vdd_low_vq_high --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime --corner vdd_high_vq_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime --corner tt_hot_vq_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime_short --corner fast_hot_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime_short --corner ss_low_rc --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime_short --corner ff_high_rc --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime_short --corner vdd_low_vq_high --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime_short --corner vdd_high_vq_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml deadtime_short --corner tt_hot_vq_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml recharge --corner fast_hot_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml recharge --corner ss_low_rc --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml recharge --corner ff_high_rc --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml recharge --corner vdd_low_vq_high --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml recharge --corner vdd_high_vq_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml recharge --corner tt_hot_vq_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml counting --corner fast_hot_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml counting --corner ss_low_rc --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml counting --corner ff_high_rc --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml counting --corner vdd_low_vq_high --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml counting --corner vdd_high_vq_low --samples 0` | 2 figure lines, 1 rows |
| `signoff sim bench/crossings.toml counting --corner tt_hot_vq_low --samples 0` | 2 figure lines, 1 rows |
