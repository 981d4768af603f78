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

The channel rows run on the drawn channel (`make layout`), extracted with capacitance only, and the threshold rows on the sense schematic. The corners are those of the locked limits: tt (1.8 V, vq 3.3 V, 27 C), slow (ss, high R and C, 1.62 V, vq 3.0 V, -20 C), fast (ff, low R and C, 1.98 V, vq 3.6 V, 85 C), slow_hot (as slow at 85 C) and fast_cold (as fast at -20 C), each at vex 1.5 and 3.0 V where the row depends on it. "CI 9accf33" in the last column is `.ci/run` of 2026-12-23 on revision 9accf33, whose build/signoff/NAME/spec/values.csv the datasheet's tables are generated from; `.ci/run` on revision aa44d59, which changed only the datasheet's scripts and the docs, gave the same figures. The mismatch rows at slow_hot and fast_cold come from doc/crossings.md.

| Row | Limit | Result | Worst case | Netlist and run |
|---|---|---|---|---|
| quench time, onset to avalanche below 100 uA | at most 2.5 ns | 1.79 to 2.30 ns at tt, fast and fast_cold, 2.46 ns at slow, **2.58 ns at slow_hot, missed** | slow_hot, vex 3.0, photon held by the reset | extracted, CI 9accf33 |
| rearm pulse (project row) | 0.5 to 1.0 ns | 0.71 to 0.93 ns, **1.12 ns at slow_hot, missed** | slow_hot | extracted, CI 9accf33 |
| release margin under the trip point (project row) | at least 200 mV | 511 to 649 mV | slow_hot | extracted, CI 9accf33 |
| dead time, untrimmed | 28 to 52 ns | 29.10 to 50.55 ns, geometric mean 38.35 ns | fast_cold vex 3.0, slow_hot vex 1.5 | extracted, CI 9accf33 (both configurations) |
| dead time, 30 mismatch samples | 28 to 52 ns | 28.62 to 50.81 ns | fast_cold, slow_hot | extracted, doc/crossings.md (revision 51630c0) |
| dead-time mismatch, sigma over mean | at most 4% | 0.79% at tt; 1.04% at slow_hot, 0.78% at fast_cold | slow_hot | extracted, CI 9accf33 at tt; doc/crossings.md (revision 51630c0) at the other two |
| sense-threshold offset sigma | at most 25 mV | 5.57 mV | tt, 30 samples | schematic sense, CI 9accf33 |
| sense trip point at code 00 (project row) | 300 to 800 mV | 450 to 584 mV, 520 mV at tt | slow_hot | schematic sense, CI 9accf33 |
| anode recharge, 5 ns after reset starts | within 5% of vex | 0.02 to 0.39% | slow_hot, vex 1.5 | extracted, CI 9accf33 |
| supply current at 1 Mcount/s | at most 20 uA | 8.76 uA | tt | extracted, CI 9accf33 |
| every trim code counts, in order | 0 errors | 0 | tt | extracted, CI 9accf33 |
| power-up in either supply order | 0 errors | 0 at every corner | | extracted, CI 9accf33 |
| counting pattern, errors, with the counter's count through d_cosim | 0 | 0 at every corner and vex | | extracted, CI 9accf33 |
| counting pattern, 30 mismatch samples (project row) | 0 in every sample | 0 | tt | extracted, CI 9accf33 |
| dead time at the shortest code (stretch row, gates nothing) | 14 to 26 ns | 16.85 to 28.96 ns, over 26 at slow and slow_hot | slow_hot, vex 1.5 | extracted, CI 9accf33 |
| model against transistor count, 200 seeded arrivals at 10 Mphoton/s | at most 5% | 0% at tt, fast and fast_cold, 0.74% at slow_hot, 1.43% at slow (142 against 140) | slow | model against extracted channel, CI 9accf33 |
| logic bench and reset test | 0 failures, 0 unknowns | 0 and 0 | | counter RTL in Icarus, CI 9accf33 |
| counter flow: violations, worst slack at slow and fast Liberty with 5% derate | 0, at least 0 ns | 0 violations, 0.914 ns slow, 0.297 ns fast (hold) | fast, hold | stock OpenROAD flow on sky130hd, CI 9accf33 |

The datasheet, doc/datasheet.md, describes the channel and its counter for their users and gives every row's figure at each corner, generated from CI 9accf33 (1660 s, SIGNOFF OPEN for signoff/quaspad.toml on the two rows in `signoff/pending`, SIGNOFF PASS for signoff/quaspad_channel.toml) by `make datasheet`, with the photon, dead-time and count-rate plots (`make plots`) and a picture of the drawn channel (`make layout-plot`). The counting bench also runs the counter through d_cosim, and its count equals the avalanches at every corner and vex in that run.

The drawn channel is 11742 um2 and passes DRC and LVS (`signoff run signoff/quaspad_channel.toml`). On the extracted channel a photon held by the reset waits out the rest of the rearm pulse, which lasts 1.12 ns at slow_hot, so the held photon takes 2.58 ns there. The pulse spreads 1.57 times over the corners, and its short end is bound by the photon held 0.5 ns after the crossing, which lands only 0.08 ns before rearm ends at fast_cold. Three attempts are recorded in doc/design_failures.md; both rows stand in `signoff/pending` with their figures. The crossings of the ranges are in doc/crossings.md, run before the last two resizes (busy set stack and sense output inverter), and miss the same two rows at ss_low_rc and the rearm width at tt_hot_vq_low. The netlist column of spec/values.csv reads "configured" for signoff/quaspad.toml, which here means the channel extracted from build/layout, because the tool names no other netlist for a models configuration (listed in `signoff/pending`).

## Running it

The kit (sky130A under `PDK_ROOT`), ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (under `FLOW_HOME`) and the sign-off tool `signoff` must be on the machine, and Python 3.11 with numpy, matplotlib and pytest, which `.ci/run` installs. The model and its bench need numpy alone: the timer's R·C is read from a straight-line fit of the ramp's slope against its level, so scipy, which the specification lists for the model, is not used. The counting bench compiles the counter in each run folder and runs it inside ngspice through d_cosim, which finds ngspice's installed Icarus library (ivlng) by name. `signoff` is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off.

```
make        # the channel counting photons at the typical corner, figures printed
make layout # the blocks and the channel drawn by Magic into build/layout
make test   # CI: script tests, the layout, then signoff run on every configuration in signoff/
make flow   # the counter through the stock OpenROAD flow into build/flow, as the flow bench runs it
make crossings  # outside CI: benches at the crossings of the ranges, into doc/crossings.md
make countrate  # outside CI: the model's count-rate curve with transistor points, into doc/countrate.csv and .md
make datasheet plots RUN="name of the run" REVISION=abc1234  # after a sign-off run: the datasheet's tables and plots
make layout-plot  # doc/layout.png from build/layout, with the Python of $PYTHON_EXE (klayout module)
```

`signoff run signoff/quaspad.toml` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints and which lists every unmet row and every part not built yet, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top `quaspad_channel.spice` |
| bench/ | ngspice decks for the rows and the blocks, the SPAD bench model and the measurement scripts they source; the command benches of the model (model_bench.py), the counter (logic.py) and its flow (flow.py), and the count-rate run (countrate.py) |
| model/ | the count-rate model in Python: dead time from the block delays, threshold spread, and the count under Poisson arrivals with a non-paralysable dead time and the photon held in rearm |
| rtl/ | the pixel counter `quaspad_counter` in SystemVerilog |
| tb/ | its self-checking Icarus bench around a reference model, its reset test, and the d_cosim wrapper that the counting bench runs |
| flow/ | the counter's stock OpenROAD flow on sky130hd (run.sh with its config.mk and constraint.sdc) and the per-corner slack report (slack.tcl) |
| layout/ | one Magic Tcl script a block and `quaspad_channel.tcl` for the top cell, built into build/layout by `make layout` |
| signoff/ | the sign-off configurations (every row on the extracted channel, and the drawn channel alone), the copies of the locked limits and the pending list |
| tests/ | known-answer tests of the model and of the measurement and report scripts, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet (datasheet.md, its tables written by datasheet_tables.py, its plots by plots.py and layout_plot.py), the count-rate run (countrate.md and countrate.csv, written by `make countrate`), the design review table (design_review.rst), the design failures met so far with their causes and fixes (design_failures.md), and the crossings and mismatch runs (crossings.md, written by `make crossings`) |

Four faults are planted by the sign-off runs, each a patch applied to a copy: a sense pull-up drawn three times too wide in the circuit (tests/faults/sense_pullup_wide.patch, caught by the threshold_window row); the timer's second charging unit hung from the switch in place of the first in the circuit, which halves the R·C that the model takes from the block benches while the drawn channel keeps its own (tests/faults/timer_charge_unit_bypassed.patch, caught by the count_agreement row); a timer switch gate joined to the wrong trim bit in the layout script (tests/faults/timer_switch_wrong_bit.patch, caught by LVS); and the counter's enable taken on out's falling edge (tests/faults/enable_on_falling_edge.patch, caught by the logic_failures row).

The SPAD is a bench model after the enhanced SPICE description (thesis 'Comparison of quenching circuits and SPADs', Vienna University of Technology, 2018, section 3.2.1) with RD 5 kOhm, 100 fF junction capacitance, a 100 fF anode load and a 100 uA latch current. A photon is a 1 mA, 100 ps current pulse into its trigger node.
