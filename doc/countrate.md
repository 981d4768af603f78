# Count rate

This record is written by `bench/countrate.py`, run as `make countrate` (`signoff sim bench/countrate.toml countrate --corner tt`), at revision 6ba40a0 on 2026-12-23, corner tt. It took 281 s.

The channel counts as a non-paralysable counter whose dead time is the sum of the sense delay, the timer's ramp, its comparator delay and the rearm time. The block benches at this corner give these delays, and the model then counts seeded Poisson sequences of 100000 arrivals from 0.1 to 40 Mphoton/s. A photon that lands in rearm after the anode has fallen through V_EX - RD·I_L is held and counted when rearm ends, so at high rates the model counts a little above the law m = n/(1 + n·τ).

| Parameter | Value |
|---|---|
| sense delay | 1.997 ns |
| timer R·C | 44.88 ns |
| tap ratio k | 0.5119 |
| ramp, R·C·ln(1/(1 - k)) | 32.19 ns |
| comparator delay | 1.884 ns |
| rearm, from timeout rising | 2.456 ns |
| held from, after timeout rising | 1.733 ns |
| dead time τ | 38.52 ns |

The extracted channel was run on one seeded sequence of 200 arrivals at each of a few rates, and the model counted the same sequence. The transistor count is the number of out edges, each paired with its own avalanche. A sequence this short has a rate some percent off its nominal one, so the table gives both, and the curve places each transistor point at the rate that its sequence really has.

| Nominal rate (Mphoton/s) | Sequence rate (Mphoton/s) | Span (us) | Transistor count | Model count | Difference (%) |
|---|---|---|---|---|---|
| 5 | 4.76 | 41.98 | 174 | 174 | 0.0 |
| 10 | 9.53 | 20.99 | 151 | 151 | 0.0 |
| 20 | 19.06 | 10.49 | 117 | 117 | 0.0 |
| 40 | 38.12 | 5.25 | 79 | 79 | 0.0 |

The curve is in `doc/countrate.csv`, with the law and the transistor points beside the model.
