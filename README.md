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

The figures below come from one `signoff run signoff/quaspad.toml` (verdict SIGNOFF OPEN) on the schematics of this revision, run on 2026-12-23; that run leaves every value in build/signoff/quaspad/spec/values.csv. Every figure is from the schematic, with estimated wire loads, because the channel is not drawn yet. The specification asks for the quench, dead-time and recharge rows on the extracted layout, so those rows are not signed off until then. Corners are tt (1.8 V, vq 3.3 V, 27 C), slow (ss, high R and C, 1.62 V, vq 3.0 V, -20 C) and fast (ff, low R and C, 1.98 V, vq 3.6 V, 85 C), each at vex 1.5 and 3.0 V where the row depends on it.

| Row | Limit | Result | Worst case | From |
|---|---|---|---|---|
| quench time, onset to avalanche below 100 uA | at most 2.5 ns | 1.32 to 2.21 ns | slow, vex 3.0, photon held by the reset | schematic |
| dead time, untrimmed | 28 to 52 ns | 31.2 to 49.0 ns | slow, vex 1.5 | schematic |
| dead-time mismatch, sigma over mean | at most 4% | 0.75% | tt, 30 samples | schematic |
| sense-threshold offset sigma | at most 25 mV | 6.7 mV | tt, 30 samples | schematic |
| anode recharge, 5 ns after reset starts | within 5% of vex | 0.89 to 1.81% | fast, vex 1.5 | schematic |
| supply current at 1 Mcount/s | at most 20 uA | 6.0 uA | tt | schematic |
| counting pattern, errors | 0 | 0 at every corner and vex | | schematic |
| every trim code counts, in order | 0 errors | 0 | tt | schematic |
| power-up in either supply order | 0 errors | 0 at every corner | | schematic |
| sense trip point at code 00 (project row) | 300 to 800 mV | 491 to 548 mV | | schematic |
| dead time at the shortest trim (stretch) | 14 to 26 ns | 16.5 to 25.4 ns | slow, vex 1.5 | schematic |
| same, mismatch (stretch) | at most 4% | 0.70% | tt, 30 samples | schematic |
| model against transistor count | at most 5% | not built yet | | |
| logic bench and reset test | 0 failures, 0 unknowns | not built yet | | |
| counter flow, violations and slack | 0, at least 0 ns | not built yet | | |

The three corners meet every transistor row, but the quench row is missed away from them. A photon held by the reset at 85 C with vq 3.0 V takes 2.63 ns at ff with vdd 1.62 V, 2.97 ns at tt and 3.37 ns at ss (`signoff sim signoff/quaspad.toml quench` at those conditions, vex 3.0 V). doc/design_failures.md gives the cause and the attempts so far. That miss, the rows that are not built yet, the layout, the model, the logic and its flow, the planted faults, the crossings run and the datasheet stand in `signoff/pending` with their reasons.

## Running it

The kit (sky130A under `PDK_ROOT`), ngspice and the sign-off tool `signoff` must be on the machine; `signoff` is the project's sign-off and is not part of this repository.

```
make        # the channel counting photons at the typical corner, figures printed
make test   # CI: script tests, then signoff run on every configuration in signoff/
```

`signoff run signoff/quaspad.toml` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints and which lists every unmet row and every part not built yet, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top `quaspad_channel.spice` |
| bench/ | ngspice decks for the rows and the blocks, the SPAD bench model and the measurement scripts they source |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of the measurement scripts, with their input decks in tests/cases |
| doc/ | the design review table (design_review.rst) and the design failures met so far, with their causes and fixes (design_failures.md) |

The SPAD is a bench model after the enhanced SPICE description (thesis 'Comparison of quenching circuits and SPADs', Vienna University of Technology, 2018, section 3.2.1) with RD 5 kOhm, 100 fF junction capacitance, a 100 fF anode load and a 100 uA latch current. A photon is a 1 mA, 100 ps current pulse into its trigger node.
