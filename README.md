# quaspad

quaspad is a one-pixel quench-and-reset channel for a single-photon avalanche diode (SPAD) in a photon-counting image sensor, on SKY130 at transistor level. It quenches by the mixed active-passive technique: a passive load starts the quench, the sensed edge closes an active pull-up that finishes it, and after a 40 ns hold-off a timed active reset arms the diode again. The hold-off comes from a ratiometric RC timer, so the dead time is set by matched kit resistors and capacitors and stays uniform from pixel to pixel across an array.

```
               cathode (VBD + vex, off chip)
                          |
                        SPAD
                          |
    +----------+------- anode -------+-----------+
    |          |                     |           |
  load      pull-up (vq)          reset        sense <- th0 th1
    |          ^ quench_n            ^ rearm      | detect
   vss         |                     |            v
            +--+---------------------+------------+--+
            |              control                   |-- busy --> shifter --> out
            +--+---------------------^---------------+             (1.8 V)
          hold |              timeout|
            +--v---------------------+--+
            |          timer            |<- dt0 dt1 dt2
            +---------------------------+
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| anode | inout | 0 to vq | SPAD anode |
| out | output | vdd | one rising edge for each quenched avalanche, high while the channel is busy |
| dt0, dt1, dt2 | input | vdd | static dead-time trim, two's complement, 000 untrimmed, 100 shortest |
| th0, th1 | input | vdd | static threshold trim, two's complement, 00 untrimmed |
| vq | supply | 3.0 to 3.6 V | quench supply |
| vdd | supply | 1.62 to 1.98 V | logic supply |
| vss | supply | 0 V | ground and substrate |

The SPAD bias must be applied after vq is up and removed before vq goes down. With vq at 0 V the anode clamps at the pull-up's drain diode and the avalanche is never quenched.

## Results

The figures below are from the schematic blocks with estimated wire loads, run with `signoff sim signoff/quaspad.toml BENCH --corner C` on 2026-12-23 at the five corners of the locked limits: tt (1.8 V, vq 3.3 V, 27 C), slow (ss, high R and C, 1.62 V, vq 3.0 V, -20 C), fast (ff, low R and C, 1.98 V, vq 3.6 V, 85 C), slow_hot (as slow at 85 C) and fast_cold (as fast at -20 C), each at vex 1.5 and 3.0 V where the row depends on it. CI's `signoff run signoff/quaspad.toml` judges every row again and leaves its values in build/signoff/quaspad/spec/values.csv. The channel is drawn (`make layout`), but the drawing does not match the circuits yet, so no row is shown on the extracted layout. The specification asks for the quench, dead-time and recharge rows on the extracted layout, so those rows are not signed off until then.

| Row | Limit | Result | Worst case | From |
|---|---|---|---|---|
| quench time, onset to avalanche below 100 uA | at most 2.5 ns | 1.63 to 2.18 ns | slow_hot, vex 3.0, photon held by the reset | schematic |
| dead time, untrimmed | 28 to 52 ns | 29.10 to 50.54 ns (timer at 33.9 um units) | fast_cold vex 3.0, slow_hot vex 1.5 | schematic |
| dead-time mismatch, sigma over mean | at most 4% | 0.58% | tt, 30 samples, before the final centring | schematic |
| sense-threshold offset sigma | at most 25 mV | 5.6 mV | tt, 30 samples | schematic |
| anode recharge, 5 ns after reset starts | within 5% of vex | at most 0.32% | slow_hot | schematic |
| supply current at 1 Mcount/s | at most 20 uA | 7.16 uA | tt | schematic |
| counting pattern, errors | 0 | 0 at every corner and vex | | schematic |
| counting pattern, 30 mismatch samples (project row) | 0 in every sample | 0 | tt | schematic |
| every trim code counts, in order | 0 errors | 1, missed: th code +1 out of order | tt | schematic |
| power-up in either supply order | 0 errors | 0 at every corner | | schematic |
| sense trip point at code 00 (project row) | 300 to 800 mV | 449 to 584 mV | | schematic |
| dead time on the drawn channel | 28 to 52 ns | 32.06 to 55.64 ns, missed | slow_hot, vex 1.5 | extracted, layout not matching |
| model against transistor count | at most 5% | not built yet | | |
| logic bench and reset test | 0 failures, 0 unknowns | not built yet | | |
| counter flow, violations and slack | 0, at least 0 ns | not built yet | | |

A photon held by the reset during rearm is now quenched in 2.18 ns at slow_hot (3.37 ns in the first cut), because the sense stage is blanked during rearm and rearm is a 0.71 to 0.94 ns pulse timed by a replica of the reset. At the hot low-supply crossings the held photon takes 2.01 ns (ff, vdd 1.62 V, vq 3.0 V), 2.08 ns (tt, 85 C, vq 3.0 V) and 1.79 ns (fast_cold with vq 3.0 V), and the counting pattern gives 0 errors there. The dead-time and mismatch figures other than the two extremes were run before the timer's final centring. Everything not met or not built stands in `signoff/pending` with its reason, including the drawn channel's LVS, the crossings report, the planted faults, the model, the logic and its flow, and the datasheet.

## Running it

The kit (sky130A under `PDK_ROOT`), ngspice, Magic, Netgen, KLayout and the sign-off tool `signoff` must be on the machine. `signoff` is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off.

```
make        # the channel counting photons at the typical corner, figures printed
make layout # the blocks and the channel drawn by Magic into build/layout
make test   # CI: script tests, the layout, then signoff run on every configuration in signoff/
make crossings  # outside CI: benches at the crossings of the ranges, into doc/crossings.md
```

`signoff run signoff/quaspad.toml` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints and which lists every unmet row and every part not built yet, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top `quaspad_channel.spice` |
| bench/ | ngspice decks for the rows and the blocks, the SPAD bench model and the measurement scripts they source |
| layout/ | one Magic Tcl script a block and `quaspad_channel.tcl` for the top cell, built into build/layout by `make layout` |
| signoff/ | the sign-off configurations (the rows on the blocks, and the drawn channel), the copies of the locked limits and the pending list |
| tests/ | tests of the measurement scripts, with their input decks in tests/cases |
| doc/ | the design review table (design_review.rst) and the design failures met so far, with their causes and fixes (design_failures.md) |

The SPAD is a bench model after the enhanced SPICE description (thesis 'Comparison of quenching circuits and SPADs', Vienna University of Technology, 2018, section 3.2.1) with RD 5 kOhm, 100 fF junction capacitance, a 100 fF anode load and a 100 uA latch current. A photon is a 1 mA, 100 ps current pulse into its trigger node.
