# Crossings and mismatch runs

These runs cover the crossings of the specification's ranges that the five sign-off corners leave out,
and the dead time's mismatch at its two extreme corners. Every row of the sign-off configuration is
judged at each crossing by `signoff sim`, and its verdict is copied here as printed, misses too.
The file was written by `make crossings` (bench/crossings.py) on revision 51630c0; the corners are
defined in bench/crossings.toml.

## Mismatch

| Command | Figures | Rows |
|---|---|---|
| `signoff sim signoff/quaspad.toml deadtime --corner slow_hot --samples 30` | slow_hot vex=1.5: v_rest=6.9816e-07, onset=5.0112e-09, back=5.5517e-08, t_dead_ns=50.506<br>slow_hot vex=3.0: v_rest=9.1623e-07, onset=5.0109e-09, back=5.4922e-08, t_dead_ns=49.912<br>slow_hot mismatch: v_rest=8.8942e-07..9.341e-07(sigma 1.14e-08), onset=5.0109e-09, back=5.3833e-08..5.5819e-08(sigma 5.18e-10), t_dead_ns=48.822..50.808(sigma 0.518) | dead_time: met: 50.50588 ns (at least 28, at most 52) at slow_hot vex=1.5; 2 values from 49.912 to 50.506<br>dead_time_sigma: met: 0.01039408 (at most 0.04) at slow_hot, sigma/mean of 30 samples |
| `signoff sim signoff/quaspad.toml deadtime --corner fast_cold --samples 30` | fast_cold vex=1.5: v_rest=2.6838e-07, onset=5.0112e-09, back=3.476e-08, t_dead_ns=29.749<br>fast_cold vex=3.0: v_rest=3.4746e-07, onset=5.0109e-09, back=3.4081e-08, t_dead_ns=29.07<br>fast_cold mismatch: v_rest=3.3992e-07..3.517e-07(sigma 2.71e-09), onset=5.0109e-09, back=3.3634e-08..3.4452e-08(sigma 2.25e-10), t_dead_ns=28.623..29.441(sigma 0.225) | dead_time: met: 29.06981 ns (at least 28, at most 52) at fast_cold vex=3.0; 2 values from 29.07 to 29.749<br>dead_time_sigma: met: 0.007758942 (at most 0.04) at fast_cold, sigma/mean of 30 samples |

## fast_hot_low

| Command | Figures | Rows |
|---|---|---|
| `signoff sim bench/crossings.toml threshold --corner fast_hot_low --samples 0` | fast_hot_low: t_trip=3.7981e-07, v_trip=0.44369, v_trip_mv=443.69 | threshold_window: met: 443.6937 mV (at least 300, at most 800) at fast_hot_low |
| `signoff sim bench/crossings.toml block_anode --corner fast_hot_low --samples 0` | fast_hot_low: onset=1.0011e-08, quenched=1.1014e-08, detected=1.0675e-08, i_load_peak=8.1345e-06, rearm_rise=4.8997e-08, v_rest=8.9636e-07, v_recharged=0.0048707, i_rest=5.6675e-07, released=4.9241e-08, i_sense_hold=-1.3838e-05, out_rise=1.7016e-10, out_fall=1.2368e-10, t_quench_ns=1.0032, t_detect_ns=0.6638, recovery_pct=0.16233, i_load_peak_ua=8.1345, i_rest_na=566.75, t_release_ns=0.24375, i_sense_hold_ua=13.838, out_rise_ns=0.17016, out_fall_ns=0.12368 | no row at this corner |
| `signoff sim bench/crossings.toml block_timer --corner fast_hot_low --samples 0` | fast_hot_low: t_holdoff_ns=24.255, t_holdoff2_ns=24.264, i_hold_ua=78.764, i_idle_na=15.312 | no row at this corner |
| `signoff sim bench/crossings.toml block_control --corner fast_hot_low --samples 0` | fast_hot_low: detect_rise=2.0477e-09, quench_fall=2.229e-09, quench_rise=3.9651e-08, rearm_rise=4.0226e-08, rearm_fall=4.0928e-08, quench_fall2=4.1589e-08, rearm_rise2=7.9585e-08, rearm_fall2=8.0287e-08, rearm_start=4.0146e-08, i_vq_avg=-1.1822e-07, i_vdd_avg=-2.1719e-08, t_set_ns=0.18133, t_release_to_rearm_ns=0.57513, t_rearm_held_ns=0.70213, t_retrigger_ns=0.66114, t_rearm_ns=0.70225, quench_at_rearm=0.97808, pullup_vsg_at_rearm_v=0.065747, busy_count=2, i_rest_na=139.94, i_rest_vq_na=118.22, i_rest_vdd_na=21.719 | no row at this corner |
| `signoff sim bench/crossings.toml block_control_powerup --corner fast_hot_low --samples 0` | fast_hot_low: powerup_errors=0, busy_up=0, rearm_up=0, hold_up=0, busy_max_v=0.15656, rearm_max_v=0.041306, hold_max_v=0.083699, quench_lag_max_v=0.39611, counted=1 | no row at this corner |
| `signoff sim bench/crossings.toml quench --corner fast_hot_low --samples 0` | fast_hot_low vex=1.5: onset_rest=5.0112e-09, end_rest=6.6022e-09, onset_0ps=3.647e-08, end_0ps=3.88e-08, onset_200ps=6.8903e-08, end_200ps=7.1034e-08, onset_500ps=1.0143e-07, end_500ps=1.0327e-07, rearm_fall_0ps=3.7242e-08, rearm_fall_200ps=6.9476e-08, rearm_fall_500ps=1.0171e-07, rearm_rise_idle=1.33e-07, rearm_fall_idle=1.3395e-07, monitor_0ps=0.29728, monitor_200ps=0.29727, monitor_500ps=0.29739, i_held_0ps_ua=297.28, i_held_200ps_ua=297.27, i_held_500ps_ua=297.39, trip_time=1.2247e-07, v_trip=0.44966, v_release_0ps=0.013323, v_release_200ps=0.013333, v_release_500ps=0.012766, v_trip_mv=449.66, held_release_margin_mv=436.33, v_release_idle=-0.053159, release_margin_mv=502.82, rearm_ns=0.9488, t_rest_ns=1.591 and 5 more<br>fast_hot_low vex=3.0: onset_rest=5.0109e-09, end_rest=6.4566e-09, onset_0ps=3.5862e-08, end_0ps=3.8186e-08, onset_200ps=6.7821e-08, end_200ps=6.9945e-08, onset_500ps=9.9882e-08, end_500ps=1.0171e-07, rearm_fall_0ps=3.6751e-08, rearm_fall_200ps=6.8511e-08, rearm_fall_500ps=1.0027e-07, rearm_rise_idle=1.3108e-07, rearm_fall_idle=1.3203e-07, monitor_0ps=0.58359, monitor_200ps=0.58359, monitor_500ps=0.58362, i_held_0ps_ua=583.59, i_held_200ps_ua=583.59, i_held_500ps_ua=583.62, trip_time=1.2247e-07, v_trip=0.44966, v_release_0ps=0.081479, v_release_200ps=0.081488, v_release_500ps=0.081317, v_trip_mv=449.66, held_release_margin_mv=368.17, v_release_idle=-0.052694, release_margin_mv=502.36, rearm_ns=0.9489, t_rest_ns=1.4458 and 5 more<br>fast_hot_low: onset_rest=5.0109e-09, end_rest=6.4566e-09, onset_0ps=3.5862e-08, end_0ps=3.8186e-08, onset_200ps=6.7821e-08, end_200ps=6.9945e-08, onset_500ps=9.9882e-08, end_500ps=1.0171e-07, rearm_fall_0ps=3.6751e-08, rearm_fall_200ps=6.8511e-08, rearm_fall_500ps=1.0027e-07, rearm_rise_idle=1.3108e-07, rearm_fall_idle=1.3203e-07, monitor_0ps=0.58359, monitor_200ps=0.58359, monitor_500ps=0.58362, i_held_0ps_ua=583.59, i_held_200ps_ua=583.59, i_held_500ps_ua=583.62, trip_time=1.2247e-07, v_trip=0.44966, v_release_0ps=0.081479, v_release_200ps=0.081488, v_release_500ps=0.081317, v_trip_mv=449.66, held_release_margin_mv=368.17, v_release_idle=-0.052694, release_margin_mv=502.36, rearm_ns=0.9489, t_rest_ns=1.4458 and 5 more | quench_time: met: 2.33001 ns (at most 2.5) at fast_hot_low vex=1.5; 2 values from 2.3243 to 2.33<br>release_margin: met: 502.3557 mV (at least 200) at fast_hot_low<br>rearm_width: met: 0.9489 ns (at least 0.5, at most 1) at fast_hot_low |
| `signoff sim bench/crossings.toml deadtime --corner fast_hot_low --samples 0` | fast_hot_low vex=1.5: v_rest=8.4253e-07, onset=5.0112e-09, back=3.6661e-08, t_dead_ns=31.65<br>fast_hot_low vex=3.0: v_rest=1.0043e-06, onset=5.0109e-09, back=3.6115e-08, t_dead_ns=31.104 | dead_time: met: 31.10364 ns (at least 28, at most 52) at fast_hot_low vex=3.0; 2 values from 31.104 to 31.65 |
| `signoff sim bench/crossings.toml recharge --corner fast_hot_low --samples 0` | fast_hot_low vex=1.5: v_rest=8.4253e-07, rearm_rise=3.6294e-08, v_after=-0.0035979, recovery_pct=0.23992, rearm_fall=3.7242e-08, v_dip=-0.091142, kick_mv=-3.5988, kick_dip_mv=91.143<br>fast_hot_low vex=3.0: v_rest=1.0043e-06, rearm_rise=3.5803e-08, v_after=-0.003598, recovery_pct=0.11997, rearm_fall=3.6751e-08, v_dip=-0.091226, kick_mv=-3.599, kick_dip_mv=91.227 | recharge: met: 0.2399172 % (at most 5) at fast_hot_low vex=1.5; 2 values from 0.11997 to 0.23992 |
| `signoff sim bench/crossings.toml counting --corner fast_hot_low --samples 0` | fast_hot_low vex=1.5: next_onset=3.6671e-08..1.2244e-07, rearm_end_1=3.7242e-08, held_monitor=0.29728, rearm_end_2=6.9476e-08, rearm_end_4=1.5471e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=1.6756, count_errors=0<br>fast_hot_low vex=3.0: next_onset=3.6062e-08..1.2098e-07, rearm_end_1=3.6751e-08, held_monitor=0.58359, rearm_end_2=6.8511e-08, rearm_end_4=1.5276e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=1.6736, count_errors=0 | function: met: 0 (at most 0) at fast_hot_low vex=1.5; 2 values from 0 to 0 |

## ss_low_rc

| Command | Figures | Rows |
|---|---|---|
| `signoff sim bench/crossings.toml threshold --corner ss_low_rc --samples 0` | ss_low_rc: t_trip=3.8424e-07, v_trip=0.44901, v_trip_mv=449.01 | threshold_window: met: 449.0084 mV (at least 300, at most 800) at ss_low_rc |
| `signoff sim bench/crossings.toml block_anode --corner ss_low_rc --samples 0` | ss_low_rc: onset=1.0011e-08, quenched=1.105e-08, detected=1.0749e-08, i_load_peak=5.9281e-06, rearm_rise=4.8995e-08, v_rest=7.1141e-07, v_recharged=0.00031969, i_rest=1.3508e-07, released=4.9279e-08, i_sense_hold=-9.147e-06, out_rise=2.1502e-10, out_fall=1.7499e-10, t_quench_ns=1.0387, t_detect_ns=0.73784, recovery_pct=0.010633, i_load_peak_ua=5.9281, i_rest_na=135.08, t_release_ns=0.28363, i_sense_hold_ua=9.147, out_rise_ns=0.21502, out_fall_ns=0.17499 | no row at this corner |
| `signoff sim bench/crossings.toml block_timer --corner ss_low_rc --samples 0` | ss_low_rc: t_holdoff_ns=23.35, t_holdoff2_ns=23.348, i_hold_ua=77.368, i_idle_na=0.38453 | no row at this corner |
| `signoff sim bench/crossings.toml block_control --corner ss_low_rc --samples 0` | ss_low_rc: detect_rise=2.0474e-09, quench_fall=2.253e-09, quench_rise=3.9921e-08, rearm_rise=4.0606e-08, rearm_fall=4.139e-08, quench_fall2=4.2124e-08, rearm_rise2=8.0473e-08, rearm_fall2=8.1257e-08, rearm_start=4.0515e-08, i_vq_avg=-7.9468e-08, i_vdd_avg=-1.9278e-09, t_set_ns=0.20564, t_release_to_rearm_ns=0.68501, t_rearm_held_ns=0.78391, t_retrigger_ns=0.73352, t_rearm_ns=0.78421, quench_at_rearm=0.98081, pullup_vsg_at_rearm_v=0.057569, busy_count=2, i_rest_na=81.396, i_rest_vq_na=79.468, i_rest_vdd_na=1.9278 | no row at this corner |
| `signoff sim bench/crossings.toml block_control_powerup --corner ss_low_rc --samples 0` | ss_low_rc: powerup_errors=0, busy_up=0, rearm_up=0, hold_up=0, busy_max_v=0.19958, rearm_max_v=0.06328, hold_max_v=0.047538, quench_lag_max_v=0.50286, counted=1 | no row at this corner |
| `signoff sim bench/crossings.toml quench --corner ss_low_rc --samples 0` | ss_low_rc vex=1.5: onset_rest=5.0112e-09, end_rest=6.5795e-09, onset_0ps=3.6885e-08, end_0ps=3.9276e-08, onset_200ps=6.9851e-08, end_200ps=7.2046e-08, onset_500ps=1.0292e-07, end_500ps=1.0482e-07, rearm_fall_0ps=3.7774e-08, rearm_fall_200ps=7.0544e-08, rearm_fall_500ps=1.0331e-07, rearm_rise_idle=1.3499e-07, rearm_fall_idle=1.3609e-07, monitor_0ps=0.29564, monitor_200ps=0.29564, monitor_500ps=0.29567, i_held_0ps_ua=295.64, i_held_200ps_ua=295.64, i_held_500ps_ua=295.67, trip_time=1.2412e-07, v_trip=0.45623, v_release_0ps=0.021526, v_release_200ps=0.021521, v_release_500ps=0.021335, v_trip_mv=456.23, held_release_margin_mv=434.7, v_release_idle=-0.051622, release_margin_mv=507.85, rearm_ns=1.097, t_rest_ns=1.5683 and 5 more<br>ss_low_rc vex=3.0: onset_rest=5.0109e-09, end_rest=6.6125e-09, onset_0ps=3.622e-08, end_0ps=3.8857e-08, onset_200ps=6.8713e-08, end_200ps=7.1151e-08, onset_500ps=1.013e-07, end_500ps=1.0345e-07, rearm_fall_0ps=3.724e-08, rearm_fall_200ps=6.9535e-08, rearm_fall_500ps=1.0183e-07, rearm_rise_idle=1.3303e-07, rearm_fall_idle=1.3412e-07, monitor_0ps=0.58025, monitor_200ps=0.58026, monitor_500ps=0.58026, i_held_0ps_ua=580.25, i_held_200ps_ua=580.26, i_held_500ps_ua=580.26, trip_time=1.2412e-07, v_trip=0.45623, v_release_0ps=0.09815, v_release_200ps=0.098139, v_release_500ps=0.098126, v_trip_mv=456.23, held_release_margin_mv=358.08, v_release_idle=-0.052006, release_margin_mv=508.24, rearm_ns=1.097, t_rest_ns=1.6017 and 5 more<br>ss_low_rc: onset_rest=5.0109e-09, end_rest=6.6125e-09, onset_0ps=3.622e-08, end_0ps=3.8857e-08, onset_200ps=6.8713e-08, end_200ps=7.1151e-08, onset_500ps=1.013e-07, end_500ps=1.0345e-07, rearm_fall_0ps=3.724e-08, rearm_fall_200ps=6.9535e-08, rearm_fall_500ps=1.0183e-07, rearm_rise_idle=1.3303e-07, rearm_fall_idle=1.3412e-07, monitor_0ps=0.58025, monitor_200ps=0.58026, monitor_500ps=0.58026, i_held_0ps_ua=580.25, i_held_200ps_ua=580.26, i_held_500ps_ua=580.26, trip_time=1.2412e-07, v_trip=0.45623, v_release_0ps=0.09815, v_release_200ps=0.098139, v_release_500ps=0.098126, v_trip_mv=456.23, held_release_margin_mv=358.08, v_release_idle=-0.052006, release_margin_mv=508.24, rearm_ns=1.097, t_rest_ns=1.6017 and 5 more | quench_time: missed: 2.63652 ns (at most 2.5) at ss_low_rc vex=3.0; 2 values from 2.391 to 2.6365, 1 outside<br>release_margin: met: 508.2359 mV (at least 200) at ss_low_rc<br>rearm_width: missed: 1.097 ns (at least 0.5, at most 1) at ss_low_rc |
| `signoff sim bench/crossings.toml deadtime --corner ss_low_rc --samples 0` | ss_low_rc vex=1.5: v_rest=6.9816e-07, onset=5.0112e-09, back=3.7096e-08, t_dead_ns=32.085<br>ss_low_rc vex=3.0: v_rest=9.1623e-07, onset=5.0109e-09, back=3.6502e-08, t_dead_ns=31.491 | dead_time: met: 31.49077 ns (at least 28, at most 52) at ss_low_rc vex=3.0; 2 values from 31.491 to 32.085 |
| `signoff sim bench/crossings.toml recharge --corner ss_low_rc --samples 0` | ss_low_rc vex=1.5: v_rest=6.9816e-07, rearm_rise=3.6679e-08, v_after=-0.0058669, recovery_pct=0.39117, rearm_fall=3.7774e-08, v_dip=-0.091384, kick_mv=-5.8676, kick_dip_mv=91.385<br>ss_low_rc vex=3.0: v_rest=9.1623e-07, rearm_rise=3.6145e-08, v_after=-0.0058669, recovery_pct=0.19559, rearm_fall=3.724e-08, v_dip=-0.091374, kick_mv=-5.8678, kick_dip_mv=91.375 | recharge: met: 0.3911727 % (at most 5) at ss_low_rc vex=1.5; 2 values from 0.19559 to 0.39117 |
| `signoff sim bench/crossings.toml counting --corner ss_low_rc --samples 0` | ss_low_rc vex=1.5: next_onset=3.7084e-08..1.2404e-07, rearm_end_1=3.7774e-08, held_monitor=0.29564, rearm_end_2=7.0544e-08, rearm_end_4=1.5685e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=1.2075, count_errors=0<br>ss_low_rc vex=3.0: next_onset=3.6421e-08..1.2249e-07, rearm_end_1=3.724e-08, held_monitor=0.58025, rearm_end_2=6.9534e-08, rearm_end_4=1.5477e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=1.2067, count_errors=0 | function: met: 0 (at most 0) at ss_low_rc vex=1.5; 2 values from 0 to 0 |

## ff_high_rc

| Command | Figures | Rows |
|---|---|---|
| `signoff sim bench/crossings.toml threshold --corner ff_high_rc --samples 0` | ff_high_rc: t_trip=4.965e-07, v_trip=0.58373, v_trip_mv=583.73 | threshold_window: met: 583.7297 mV (at least 300, at most 800) at ff_high_rc |
| `signoff sim bench/crossings.toml block_anode --corner ff_high_rc --samples 0` | ff_high_rc: onset=1.0011e-08, quenched=1.0872e-08, detected=1.0667e-08, i_load_peak=1.8928e-05, rearm_rise=4.8998e-08, v_rest=2.5309e-07, v_recharged=0.014967, i_rest=2.1489e-08, released=4.9174e-08, i_sense_hold=-2.628e-05, out_rise=1.4389e-10, out_fall=8.204e-11, t_quench_ns=0.86137, t_detect_ns=0.65552, recovery_pct=0.49889, i_load_peak_ua=18.928, i_rest_na=21.489, t_release_ns=0.17578, i_sense_hold_ua=26.28, out_rise_ns=0.14389, out_fall_ns=0.08204 | no row at this corner |
| `signoff sim bench/crossings.toml block_timer --corner ff_high_rc --samples 0` | ff_high_rc: t_holdoff_ns=40.083, t_holdoff2_ns=40.098, i_hold_ua=91.107, i_idle_na=0.030194 | no row at this corner |
| `signoff sim bench/crossings.toml block_control --corner ff_high_rc --samples 0` | ff_high_rc: detect_rise=2.0477e-09, quench_fall=2.1746e-09, quench_rise=3.928e-08, rearm_rise=3.9669e-08, rearm_fall=4.0203e-08, quench_fall2=4.0898e-08, rearm_rise2=7.8388e-08, rearm_fall2=7.8923e-08, rearm_start=3.9616e-08, i_vq_avg=-2.109e-07, i_vdd_avg=-1.1485e-09, t_set_ns=0.1269, t_release_to_rearm_ns=0.3882, t_rearm_held_ns=0.53466, t_retrigger_ns=0.69505, t_rearm_ns=0.53468, quench_at_rearm=0.97843, pullup_vsg_at_rearm_v=0.077662, busy_count=2, i_rest_na=212.05, i_rest_vq_na=210.9, i_rest_vdd_na=1.1485 | no row at this corner |
| `signoff sim bench/crossings.toml block_control_powerup --corner ff_high_rc --samples 0` | ff_high_rc: powerup_errors=0, busy_up=0, rearm_up=0, hold_up=0, busy_max_v=0.20869, rearm_max_v=0.1133, hold_max_v=0.043983, quench_lag_max_v=0.61225, counted=1 | no row at this corner |
| `signoff sim bench/crossings.toml quench --corner ff_high_rc --samples 0` | ff_high_rc vex=1.5: onset_rest=5.0112e-09, end_rest=6.6503e-09, onset_0ps=5.1722e-08, end_0ps=5.3911e-08, onset_200ps=9.9208e-08, end_200ps=1.012e-07, onset_500ps=1.4679e-07, end_500ps=1.4849e-07, rearm_fall_0ps=5.2292e-08, rearm_fall_200ps=9.9579e-08, rearm_fall_500ps=1.4687e-07, rearm_rise_idle=1.9345e-07, rearm_fall_idle=1.9416e-07, monitor_0ps=0.30333, monitor_200ps=0.30332, monitor_500ps=0.30417, i_held_0ps_ua=303.33, i_held_200ps_ua=303.32, i_held_500ps_ua=304.17, trip_time=1.5733e-07, v_trip=0.58908, v_release_0ps=-0.016958, v_release_200ps=-0.016897, v_release_500ps=-0.020978, v_trip_mv=589.08, held_release_margin_mv=605.98, v_release_idle=-0.058055, release_margin_mv=647.14, rearm_ns=0.705, t_rest_ns=1.639 and 5 more<br>ff_high_rc vex=3.0: onset_rest=5.0109e-09, end_rest=6.2126e-09, onset_0ps=5.101e-08, end_0ps=5.2841e-08, onset_200ps=9.7864e-08, end_200ps=9.9493e-08, onset_500ps=1.4482e-07, end_500ps=1.4615e-07, rearm_fall_0ps=5.1648e-08, rearm_fall_200ps=9.8303e-08, rearm_fall_500ps=1.4496e-07, rearm_rise_idle=1.9091e-07, rearm_fall_idle=1.9161e-07, monitor_0ps=0.59489, monitor_200ps=0.5949, monitor_500ps=0.59526, i_held_0ps_ua=594.89, i_held_200ps_ua=594.9, i_held_500ps_ua=595.26, trip_time=1.5733e-07, v_trip=0.58908, v_release_0ps=0.024951, v_release_200ps=0.024899, v_release_500ps=0.023107, v_trip_mv=589.08, held_release_margin_mv=564.13, v_release_idle=-0.058867, release_margin_mv=647.95, rearm_ns=0.705, t_rest_ns=1.2017 and 5 more<br>ff_high_rc: onset_rest=5.0109e-09, end_rest=6.2126e-09, onset_0ps=5.101e-08, end_0ps=5.2841e-08, onset_200ps=9.7864e-08, end_200ps=9.9493e-08, onset_500ps=1.4482e-07, end_500ps=1.4615e-07, rearm_fall_0ps=5.1648e-08, rearm_fall_200ps=9.8303e-08, rearm_fall_500ps=1.4496e-07, rearm_rise_idle=1.9091e-07, rearm_fall_idle=1.9161e-07, monitor_0ps=0.59489, monitor_200ps=0.5949, monitor_500ps=0.59526, i_held_0ps_ua=594.89, i_held_200ps_ua=594.9, i_held_500ps_ua=595.26, trip_time=1.5733e-07, v_trip=0.58908, v_release_0ps=0.024951, v_release_200ps=0.024899, v_release_500ps=0.023107, v_trip_mv=589.08, held_release_margin_mv=564.13, v_release_idle=-0.058867, release_margin_mv=647.95, rearm_ns=0.705, t_rest_ns=1.2017 and 5 more | quench_time: met: 2.18853 ns (at most 2.5) at ff_high_rc vex=1.5; 2 values from 1.8305 to 2.1885<br>release_margin: met: 647.9472 mV (at least 200) at ff_high_rc<br>rearm_width: met: 0.705 ns (at least 0.5, at most 1) at ff_high_rc |
| `signoff sim bench/crossings.toml deadtime --corner ff_high_rc --samples 0` | ff_high_rc vex=1.5: v_rest=2.6838e-07, onset=5.0112e-09, back=5.1846e-08, t_dead_ns=46.835<br>ff_high_rc vex=3.0: v_rest=3.4746e-07, onset=5.0109e-09, back=5.1166e-08, t_dead_ns=46.155 | dead_time: met: 46.83456 ns (at least 28, at most 52) at ff_high_rc vex=1.5; 2 values from 46.155 to 46.835 |
| `signoff sim bench/crossings.toml recharge --corner ff_high_rc --samples 0` | ff_high_rc vex=1.5: v_rest=2.6838e-07, rearm_rise=5.1587e-08, v_after=0.00070176, recovery_pct=0.046766, rearm_fall=5.2292e-08, v_dip=-0.10514, kick_mv=0.70149, kick_dip_mv=105.14<br>ff_high_rc vex=3.0: v_rest=3.4746e-07, rearm_rise=5.0943e-08, v_after=0.00070013, recovery_pct=0.023326, rearm_fall=5.1648e-08, v_dip=-0.10523, kick_mv=0.69978, kick_dip_mv=105.23 | recharge: met: 0.04676631 % (at most 5) at ff_high_rc vex=1.5; 2 values from 0.023326 to 0.046766 |
| `signoff sim bench/crossings.toml counting --corner ff_high_rc --samples 0` | ff_high_rc vex=1.5: next_onset=5.1923e-08..1.6759e-07, rearm_end_1=5.2292e-08, held_monitor=0.30332, rearm_end_2=9.9579e-08, rearm_end_4=2.1491e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=3.0284, count_errors=0<br>ff_high_rc vex=3.0: next_onset=5.1211e-08..1.6567e-07, rearm_end_1=5.1648e-08, held_monitor=0.5949, rearm_end_2=9.8303e-08, rearm_end_4=2.1234e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=3.0373, count_errors=0 | function: met: 0 (at most 0) at ff_high_rc vex=1.5; 2 values from 0 to 0 |

## vdd_low_vq_high

| Command | Figures | Rows |
|---|---|---|
| `signoff sim bench/crossings.toml threshold --corner vdd_low_vq_high --samples 0` | vdd_low_vq_high: t_trip=5.0909e-07, v_trip=0.59883, v_trip_mv=598.83 | threshold_window: met: 598.8312 mV (at least 300, at most 800) at vdd_low_vq_high |
| `signoff sim bench/crossings.toml block_anode --corner vdd_low_vq_high --samples 0` | vdd_low_vq_high: onset=1.0011e-08, quenched=1.0885e-08, detected=1.0753e-08, i_load_peak=7.4343e-06, rearm_rise=4.8996e-08, v_rest=4.8645e-07, v_recharged=0.014009, i_rest=2.597e-09, released=4.9183e-08, i_sense_hold=-2.8118e-05, out_rise=2.3502e-10, out_fall=1.4731e-10, t_quench_ns=0.87382, t_detect_ns=0.74196, recovery_pct=0.46695, i_load_peak_ua=7.4343, i_rest_na=2.597, t_release_ns=0.18667, i_sense_hold_ua=28.118, out_rise_ns=0.23502, out_fall_ns=0.14731 | no row at this corner |
| `signoff sim bench/crossings.toml block_timer --corner vdd_low_vq_high --samples 0` | vdd_low_vq_high: t_holdoff_ns=38.336, t_holdoff2_ns=38.332, i_hold_ua=66.51, i_idle_na=0.017787 | no row at this corner |
| `signoff sim bench/crossings.toml block_control --corner vdd_low_vq_high --samples 0` | vdd_low_vq_high: detect_rise=2.0474e-09, quench_fall=2.1874e-09, quench_rise=3.9621e-08, rearm_rise=4.0068e-08, rearm_fall=4.065e-08, quench_fall2=4.1649e-08, rearm_rise2=7.9527e-08, rearm_fall2=8.0109e-08, rearm_start=4.0008e-08, i_vq_avg=-3.3092e-07, i_vdd_avg=-1.4066e-09, t_set_ns=0.14003, t_release_to_rearm_ns=0.44706, t_rearm_held_ns=0.58225, t_retrigger_ns=0.99881, t_rearm_ns=0.58235, quench_at_rearm=0.98015, pullup_vsg_at_rearm_v=0.071444, busy_count=2, i_rest_na=332.33, i_rest_vq_na=330.92, i_rest_vdd_na=1.4066 | no row at this corner |
| `signoff sim bench/crossings.toml block_control_powerup --corner vdd_low_vq_high --samples 0` | vdd_low_vq_high: powerup_errors=0, busy_up=0, rearm_up=0, hold_up=0, busy_max_v=0.24349, rearm_max_v=0.13179, hold_max_v=0.053888, quench_lag_max_v=0.71922, counted=1 | no row at this corner |
| `signoff sim bench/crossings.toml quench --corner vdd_low_vq_high --samples 0` | vdd_low_vq_high vex=1.5: onset_rest=5.0112e-09, end_rest=6.5813e-09, onset_0ps=5.1854e-08, end_0ps=5.4014e-08, onset_200ps=9.954e-08, end_200ps=1.015e-07, onset_500ps=1.4733e-07, end_500ps=1.49e-07, rearm_fall_0ps=5.2484e-08, rearm_fall_200ps=9.9974e-08, rearm_fall_500ps=1.4746e-07, rearm_rise_idle=1.9417e-07, rearm_fall_idle=1.9495e-07, monitor_0ps=0.30248, monitor_200ps=0.30248, monitor_500ps=0.30275, i_held_0ps_ua=302.48, i_held_200ps_ua=302.48, i_held_500ps_ua=302.75, trip_time=1.614e-07, v_trip=0.60535, v_release_0ps=-0.012716, v_release_200ps=-0.012698, v_release_500ps=-0.014031, v_trip_mv=605.35, held_release_margin_mv=618.05, v_release_idle=-0.058357, release_margin_mv=663.7, rearm_ns=0.7846, t_rest_ns=1.5701 and 5 more<br>vdd_low_vq_high vex=3.0: onset_rest=5.0109e-09, end_rest=6.3721e-09, onset_0ps=5.1124e-08, end_0ps=5.3536e-08, onset_200ps=9.8584e-08, end_200ps=1.008e-07, onset_500ps=1.4615e-07, end_500ps=1.4807e-07, rearm_fall_0ps=5.1828e-08, rearm_fall_200ps=9.9093e-08, rearm_fall_500ps=1.4636e-07, rearm_rise_idle=1.9284e-07, rearm_fall_idle=1.9363e-07, monitor_0ps=0.59325, monitor_200ps=0.59326, monitor_500ps=0.59338, i_held_0ps_ua=593.25, i_held_200ps_ua=593.26, i_held_500ps_ua=593.38, trip_time=1.614e-07, v_trip=0.60535, v_release_0ps=0.033166, v_release_200ps=0.03313, v_release_500ps=0.032505, v_trip_mv=605.35, held_release_margin_mv=572.18, v_release_idle=-0.057611, release_margin_mv=662.96, rearm_ns=0.7846, t_rest_ns=1.3612 and 5 more<br>vdd_low_vq_high: onset_rest=5.0109e-09, end_rest=6.3721e-09, onset_0ps=5.1124e-08, end_0ps=5.3536e-08, onset_200ps=9.8584e-08, end_200ps=1.008e-07, onset_500ps=1.4615e-07, end_500ps=1.4807e-07, rearm_fall_0ps=5.1828e-08, rearm_fall_200ps=9.9093e-08, rearm_fall_500ps=1.4636e-07, rearm_rise_idle=1.9284e-07, rearm_fall_idle=1.9363e-07, monitor_0ps=0.59325, monitor_200ps=0.59326, monitor_500ps=0.59338, i_held_0ps_ua=593.25, i_held_200ps_ua=593.26, i_held_500ps_ua=593.38, trip_time=1.614e-07, v_trip=0.60535, v_release_0ps=0.033166, v_release_200ps=0.03313, v_release_500ps=0.032505, v_trip_mv=605.35, held_release_margin_mv=572.18, v_release_idle=-0.057611, release_margin_mv=662.96, rearm_ns=0.7846, t_rest_ns=1.3612 and 5 more | quench_time: met: 2.41242 ns (at most 2.5) at vdd_low_vq_high vex=3.0; 2 values from 2.1605 to 2.4124<br>release_margin: met: 662.9593 mV (at least 200) at vdd_low_vq_high<br>rearm_width: met: 0.7846 ns (at least 0.5, at most 1) at vdd_low_vq_high |
| `signoff sim bench/crossings.toml deadtime --corner vdd_low_vq_high --samples 0` | vdd_low_vq_high vex=1.5: v_rest=5.1623e-07, onset=5.0112e-09, back=5.1984e-08, t_dead_ns=46.973<br>vdd_low_vq_high vex=3.0: v_rest=6.6823e-07, onset=5.0109e-09, back=5.1286e-08, t_dead_ns=46.275 | dead_time: met: 46.97275 ns (at least 28, at most 52) at vdd_low_vq_high vex=1.5; 2 values from 46.275 to 46.973 |
| `signoff sim bench/crossings.toml recharge --corner vdd_low_vq_high --samples 0` | vdd_low_vq_high vex=1.5: v_rest=5.1623e-07, rearm_rise=5.17e-08, v_after=-0.0017498, recovery_pct=0.11669, rearm_fall=5.2484e-08, v_dip=-0.10592, kick_mv=-1.7503, kick_dip_mv=105.92<br>vdd_low_vq_high vex=3.0: v_rest=6.6823e-07, rearm_rise=5.1044e-08, v_after=-0.0017442, recovery_pct=0.058162, rearm_fall=5.1828e-08, v_dip=-0.10603, kick_mv=-1.7449, kick_dip_mv=106.03 | recharge: met: 0.1166881 % (at most 5) at vdd_low_vq_high vex=1.5; 2 values from 0.058162 to 0.11669 |
| `signoff sim bench/crossings.toml counting --corner vdd_low_vq_high --samples 0` | vdd_low_vq_high vex=1.5: next_onset=5.2052e-08..1.6817e-07, rearm_end_1=5.2484e-08, held_monitor=0.30248, rearm_end_2=9.9974e-08, rearm_end_4=2.1568e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=2.1737, count_errors=0<br>vdd_low_vq_high vex=3.0: next_onset=5.1321e-08..1.6663e-07, rearm_end_1=5.1828e-08, held_monitor=0.59326, rearm_end_2=9.9093e-08, rearm_end_4=2.1351e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=2.1739, count_errors=0 | function: met: 0 (at most 0) at vdd_low_vq_high vex=1.5; 2 values from 0 to 0 |

## vdd_high_vq_low

| Command | Figures | Rows |
|---|---|---|
| `signoff sim bench/crossings.toml threshold --corner vdd_high_vq_low --samples 0` | vdd_high_vq_low: t_trip=3.7296e-07, v_trip=0.43548, v_trip_mv=435.48 | threshold_window: met: 435.4785 mV (at least 300, at most 800) at vdd_high_vq_low |
| `signoff sim bench/crossings.toml block_anode --corner vdd_high_vq_low --samples 0` | vdd_high_vq_low: onset=1.0011e-08, quenched=1.1027e-08, detected=1.0652e-08, i_load_peak=1.4094e-05, rearm_rise=4.8997e-08, v_rest=6.6371e-07, v_recharged=0.004529, i_rest=5.9423e-07, released=4.9255e-08, i_sense_hold=-6.7868e-06, out_rise=1.417e-10, out_fall=1.0072e-10, t_quench_ns=1.0159, t_detect_ns=0.6406, recovery_pct=0.15094, i_load_peak_ua=14.094, i_rest_na=594.23, t_release_ns=0.25736, i_sense_hold_ua=6.7868, out_rise_ns=0.1417, out_fall_ns=0.10072 | no row at this corner |
| `signoff sim bench/crossings.toml block_timer --corner vdd_high_vq_low --samples 0` | vdd_high_vq_low: t_holdoff_ns=25.027, t_holdoff2_ns=25.04, i_hold_ua=105.78, i_idle_na=25.765 | no row at this corner |
| `signoff sim bench/crossings.toml block_control --corner vdd_high_vq_low --samples 0` | vdd_high_vq_low: detect_rise=2.0477e-09, quench_fall=2.229e-09, quench_rise=3.9553e-08, rearm_rise=4.0128e-08, rearm_fall=4.0831e-08, quench_fall2=4.1396e-08, rearm_rise2=7.9295e-08, rearm_fall2=7.9997e-08, rearm_start=4.0049e-08, i_vq_avg=-2.7973e-08, i_vdd_avg=-3.8748e-08, t_set_ns=0.18133, t_release_to_rearm_ns=0.57513, t_rearm_held_ns=0.70216, t_retrigger_ns=0.56541, t_rearm_ns=0.70228, quench_at_rearm=0.97808, pullup_vsg_at_rearm_v=0.065773, busy_count=2, i_rest_na=66.721, i_rest_vq_na=27.973, i_rest_vdd_na=38.748 | no row at this corner |
| `signoff sim bench/crossings.toml block_control_powerup --corner vdd_high_vq_low --samples 0` | vdd_high_vq_low: powerup_errors=0, busy_up=0, rearm_up=0, hold_up=0, busy_max_v=0.15656, rearm_max_v=0.041306, hold_max_v=0.079109, quench_lag_max_v=0.39611, counted=1 | no row at this corner |
| `signoff sim bench/crossings.toml quench --corner vdd_high_vq_low --samples 0` | vdd_high_vq_low vex=1.5: onset_rest=5.0112e-09, end_rest=6.599e-09, onset_0ps=3.6743e-08, end_0ps=3.9082e-08, onset_200ps=6.9452e-08, end_200ps=7.1594e-08, onset_500ps=1.0226e-07, end_500ps=1.0411e-07, rearm_fall_0ps=3.7518e-08, rearm_fall_200ps=7.003e-08, rearm_fall_500ps=1.0254e-07, rearm_rise_idle=1.341e-07, rearm_fall_idle=1.3505e-07, monitor_0ps=0.29724, monitor_200ps=0.29725, monitor_500ps=0.29735, i_held_0ps_ua=297.25, i_held_200ps_ua=297.25, i_held_500ps_ua=297.35, trip_time=1.204e-07, v_trip=0.44134, v_release_0ps=0.013478, v_release_200ps=0.013469, v_release_500ps=0.012973, v_trip_mv=441.34, held_release_margin_mv=427.87, v_release_idle=-0.052631, release_margin_mv=493.97, rearm_ns=0.9512, t_rest_ns=1.5878 and 5 more<br>vdd_high_vq_low vex=3.0: onset_rest=5.0109e-09, end_rest=6.4426e-09, onset_0ps=3.613e-08, end_0ps=3.8441e-08, onset_200ps=6.8358e-08, end_200ps=7.0471e-08, onset_500ps=1.0068e-07, end_500ps=1.025e-07, rearm_fall_0ps=3.7024e-08, rearm_fall_200ps=6.9053e-08, rearm_fall_500ps=1.0108e-07, rearm_rise_idle=1.3216e-07, rearm_fall_idle=1.3311e-07, monitor_0ps=0.58357, monitor_200ps=0.58357, monitor_500ps=0.5836, i_held_0ps_ua=583.57, i_held_200ps_ua=583.57, i_held_500ps_ua=583.6, trip_time=1.204e-07, v_trip=0.44134, v_release_0ps=0.081547, v_release_200ps=0.081567, v_release_500ps=0.081422, v_trip_mv=441.34, held_release_margin_mv=359.78, v_release_idle=-0.052788, release_margin_mv=494.13, rearm_ns=0.9513, t_rest_ns=1.4317 and 5 more<br>vdd_high_vq_low: onset_rest=5.0109e-09, end_rest=6.4426e-09, onset_0ps=3.613e-08, end_0ps=3.8441e-08, onset_200ps=6.8358e-08, end_200ps=7.0471e-08, onset_500ps=1.0068e-07, end_500ps=1.025e-07, rearm_fall_0ps=3.7024e-08, rearm_fall_200ps=6.9053e-08, rearm_fall_500ps=1.0108e-07, rearm_rise_idle=1.3216e-07, rearm_fall_idle=1.3311e-07, monitor_0ps=0.58357, monitor_200ps=0.58357, monitor_500ps=0.5836, i_held_0ps_ua=583.57, i_held_200ps_ua=583.57, i_held_500ps_ua=583.6, trip_time=1.204e-07, v_trip=0.44134, v_release_0ps=0.081547, v_release_200ps=0.081567, v_release_500ps=0.081422, v_trip_mv=441.34, held_release_margin_mv=359.78, v_release_idle=-0.052788, release_margin_mv=494.13, rearm_ns=0.9513, t_rest_ns=1.4317 and 5 more | quench_time: met: 2.33915 ns (at most 2.5) at vdd_high_vq_low vex=1.5; 2 values from 2.3105 to 2.3392<br>release_margin: met: 494.1308 mV (at least 200) at vdd_high_vq_low<br>rearm_width: met: 0.9513 ns (at least 0.5, at most 1) at vdd_high_vq_low |
| `signoff sim bench/crossings.toml deadtime --corner vdd_high_vq_low --samples 0` | vdd_high_vq_low vex=1.5: v_rest=6.1098e-07, onset=5.0112e-09, back=3.6934e-08, t_dead_ns=31.923<br>vdd_high_vq_low vex=3.0: v_rest=7.3077e-07, onset=5.0109e-09, back=3.6392e-08, t_dead_ns=31.381 | dead_time: met: 31.38066 ns (at least 28, at most 52) at vdd_high_vq_low vex=3.0; 2 values from 31.381 to 31.923 |
| `signoff sim bench/crossings.toml recharge --corner vdd_high_vq_low --samples 0` | vdd_high_vq_low vex=1.5: v_rest=6.1098e-07, rearm_rise=3.6568e-08, v_after=-0.0032392, recovery_pct=0.21598, rearm_fall=3.7518e-08, v_dip=-0.090774, kick_mv=-3.2398, kick_dip_mv=90.775<br>vdd_high_vq_low vex=3.0: v_rest=7.3077e-07, rearm_rise=3.6074e-08, v_after=-0.0032392, recovery_pct=0.108, rearm_fall=3.7024e-08, v_dip=-0.090815, kick_mv=-3.24, kick_dip_mv=90.816 | recharge: met: 0.2159843 % (at most 5) at vdd_high_vq_low vex=1.5; 2 values from 0.108 to 0.21598 |
| `signoff sim bench/crossings.toml counting --corner vdd_high_vq_low --samples 0` | vdd_high_vq_low vex=1.5: next_onset=3.6939e-08..1.2327e-07, rearm_end_1=3.7518e-08, held_monitor=0.29725, rearm_end_2=7.003e-08, rearm_end_4=1.5581e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=1.6987, count_errors=0<br>vdd_high_vq_low vex=3.0: next_onset=3.6327e-08..1.2179e-07, rearm_end_1=3.7024e-08, held_monitor=0.58357, rearm_end_2=6.9052e-08, rearm_end_4=1.5385e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=1.7007, count_errors=0 | function: met: 0 (at most 0) at vdd_high_vq_low vex=1.5; 2 values from 0 to 0 |

## tt_hot_vq_low

| Command | Figures | Rows |
|---|---|---|
| `signoff sim bench/crossings.toml threshold --corner tt_hot_vq_low --samples 0` | tt_hot_vq_low: t_trip=3.7759e-07, v_trip=0.44104, v_trip_mv=441.04 | threshold_window: met: 441.0373 mV (at least 300, at most 800) at tt_hot_vq_low |
| `signoff sim bench/crossings.toml block_anode --corner tt_hot_vq_low --samples 0` | tt_hot_vq_low: onset=1.0011e-08, quenched=1.1038e-08, detected=1.0694e-08, i_load_peak=9.3942e-06, rearm_rise=4.8996e-08, v_rest=5.9793e-07, v_recharged=0.0025332, i_rest=2.7663e-07, released=4.9267e-08, i_sense_hold=-8.0775e-06, out_rise=1.6669e-10, out_fall=1.2744e-10, t_quench_ns=1.0272, t_detect_ns=0.68296, recovery_pct=0.084419, i_load_peak_ua=9.3942, i_rest_na=276.63, t_release_ns=0.27119, i_sense_hold_ua=8.0775, out_rise_ns=0.16669, out_fall_ns=0.12744 | no row at this corner |
| `signoff sim bench/crossings.toml block_timer --corner tt_hot_vq_low --samples 0` | tt_hot_vq_low: t_holdoff_ns=32.686, t_holdoff2_ns=32.696, i_hold_ua=84.945, i_idle_na=2.4597 | no row at this corner |
| `signoff sim bench/crossings.toml block_control --corner tt_hot_vq_low --samples 0` | tt_hot_vq_low: detect_rise=2.0475e-09, quench_fall=2.2405e-09, quench_rise=3.9706e-08, rearm_rise=4.0332e-08, rearm_fall=4.1074e-08, quench_fall2=4.1685e-08, rearm_rise2=7.9777e-08, rearm_fall2=8.0518e-08, rearm_start=4.0247e-08, i_vq_avg=-5.0401e-08, i_vdd_avg=-5.1486e-09, t_set_ns=0.193, t_release_to_rearm_ns=0.62677, t_rearm_held_ns=0.74125, t_retrigger_ns=0.61161, t_rearm_ns=0.74144, quench_at_rearm=0.97944, pullup_vsg_at_rearm_v=0.061677, busy_count=2, i_rest_na=55.549, i_rest_vq_na=50.401, i_rest_vdd_na=5.1486 | no row at this corner |
| `signoff sim bench/crossings.toml block_control_powerup --corner tt_hot_vq_low --samples 0` | tt_hot_vq_low: powerup_errors=0, busy_up=0, rearm_up=0, hold_up=0, busy_max_v=0.17974, rearm_max_v=0.051659, hold_max_v=0.054781, quench_lag_max_v=0.44977, counted=1 | no row at this corner |
| `signoff sim bench/crossings.toml quench --corner tt_hot_vq_low --samples 0` | tt_hot_vq_low vex=1.5: onset_rest=5.0112e-09, end_rest=6.6487e-09, onset_0ps=4.5457e-08, end_0ps=4.7858e-08, onset_200ps=8.6939e-08, end_200ps=8.9139e-08, onset_500ps=1.2852e-07, end_500ps=1.3042e-07, rearm_fall_0ps=4.6284e-08, rearm_fall_200ps=8.7565e-08, rearm_fall_500ps=1.2885e-07, rearm_rise_idle=1.6911e-07, rearm_fall_idle=1.7013e-07, monitor_0ps=0.29644, monitor_200ps=0.29644, monitor_500ps=0.2965, i_held_0ps_ua=296.44, i_held_200ps_ua=296.44, i_held_500ps_ua=296.5, trip_time=1.2195e-07, v_trip=0.44755, v_release_0ps=0.017528, v_release_200ps=0.017512, v_release_500ps=0.017202, v_trip_mv=447.55, held_release_margin_mv=430.02, v_release_idle=-0.05183, release_margin_mv=499.38, rearm_ns=1.0176, t_rest_ns=1.6375 and 5 more<br>tt_hot_vq_low vex=3.0: onset_rest=5.0109e-09, end_rest=6.5212e-09, onset_0ps=4.4819e-08, end_0ps=4.7265e-08, onset_200ps=8.5798e-08, end_200ps=8.8045e-08, onset_500ps=1.2688e-07, end_500ps=1.2882e-07, rearm_fall_0ps=4.577e-08, rearm_fall_200ps=8.655e-08, rearm_fall_500ps=1.2733e-07, rearm_rise_idle=1.6709e-07, rearm_fall_idle=1.6811e-07, monitor_0ps=0.58193, monitor_200ps=0.58193, monitor_500ps=0.58195, i_held_0ps_ua=581.93, i_held_200ps_ua=581.93, i_held_500ps_ua=581.95, trip_time=1.2195e-07, v_trip=0.44755, v_release_0ps=0.08975, v_release_200ps=0.089747, v_release_500ps=0.089663, v_trip_mv=447.55, held_release_margin_mv=357.8, v_release_idle=-0.051877, release_margin_mv=499.42, rearm_ns=1.0176, t_rest_ns=1.5104 and 5 more<br>tt_hot_vq_low: onset_rest=5.0109e-09, end_rest=6.5212e-09, onset_0ps=4.4819e-08, end_0ps=4.7265e-08, onset_200ps=8.5798e-08, end_200ps=8.8045e-08, onset_500ps=1.2688e-07, end_500ps=1.2882e-07, rearm_fall_0ps=4.577e-08, rearm_fall_200ps=8.655e-08, rearm_fall_500ps=1.2733e-07, rearm_rise_idle=1.6709e-07, rearm_fall_idle=1.6811e-07, monitor_0ps=0.58193, monitor_200ps=0.58193, monitor_500ps=0.58195, i_held_0ps_ua=581.93, i_held_200ps_ua=581.93, i_held_500ps_ua=581.95, trip_time=1.2195e-07, v_trip=0.44755, v_release_0ps=0.08975, v_release_200ps=0.089747, v_release_500ps=0.089663, v_trip_mv=447.55, held_release_margin_mv=357.8, v_release_idle=-0.051877, release_margin_mv=499.42, rearm_ns=1.0176, t_rest_ns=1.5104 and 5 more | quench_time: met: 2.44645 ns (at most 2.5) at tt_hot_vq_low vex=3.0; 2 values from 2.4005 to 2.4465<br>release_margin: met: 499.423 mV (at least 200) at tt_hot_vq_low<br>rearm_width: missed: 1.0176 ns (at least 0.5, at most 1) at tt_hot_vq_low |
| `signoff sim bench/crossings.toml deadtime --corner tt_hot_vq_low --samples 0` | tt_hot_vq_low vex=1.5: v_rest=5.7093e-07, onset=5.0112e-09, back=4.566e-08, t_dead_ns=40.649<br>tt_hot_vq_low vex=3.0: v_rest=7.2824e-07, onset=5.0109e-09, back=4.5091e-08, t_dead_ns=40.08 | dead_time: met: 40.64852 ns (at least 28, at most 52) at tt_hot_vq_low vex=1.5; 2 values from 40.08 to 40.649 |
| `signoff sim bench/crossings.toml recharge --corner tt_hot_vq_low --samples 0` | tt_hot_vq_low vex=1.5: v_rest=5.7093e-07, rearm_rise=4.5268e-08, v_after=-0.0045113, recovery_pct=0.30079, rearm_fall=4.6284e-08, v_dip=-0.091001, kick_mv=-4.5119, kick_dip_mv=91.002<br>tt_hot_vq_low vex=3.0: v_rest=7.2824e-07, rearm_rise=4.4753e-08, v_after=-0.0045111, recovery_pct=0.1504, rearm_fall=4.577e-08, v_dip=-0.091019, kick_mv=-4.5119, kick_dip_mv=91.02 | recharge: met: 0.3007935 % (at most 5) at tt_hot_vq_low vex=1.5; 2 values from 0.1504 to 0.30079 |
| `signoff sim bench/crossings.toml counting --corner tt_hot_vq_low --samples 0` | tt_hot_vq_low vex=1.5: next_onset=4.5657e-08..1.4957e-07, rearm_end_1=4.6284e-08, held_monitor=0.29644, rearm_end_2=8.7566e-08, rearm_end_4=1.9089e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=1.6595, count_errors=0<br>tt_hot_vq_low vex=3.0: next_onset=4.5016e-08..1.4803e-07, rearm_end_1=4.577e-08, held_monitor=0.58193, rearm_end_2=8.6549e-08, rearm_end_4=1.8884e-07, avalanches=4, out_edges=4, quiet_edges=0, i_vq_peak_ma=1.6625, count_errors=0 | function: met: 0 (at most 0) at tt_hot_vq_low vex=1.5; 2 values from 0 to 0 |
