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

The channel rows run on the drawn channel (`make layout`), extracted with capacitance only, and the threshold rows on the sense schematic. The corners are those of the locked limits: tt (1.8 V, vq 3.3 V, 27 C), slow (ss, high R and C, 1.62 V, vq 3.0 V, -20 C), fast (ff, low R and C, 1.98 V, vq 3.6 V, 85 C), slow_hot (as slow at 85 C) and fast_cold (as fast at -20 C), each at vex 1.5 and 3.0 V where the row depends on it. "CI ad4729c" in the last column is `.ci/run` of 2026-12-24 in a fresh clone of revision ad4729c with an empty HOME: exit 0 in 1628 s, SIGNOFF PASS for signoff/quaspad.toml and for signoff/quaspad_channel.toml. Its build/signoff/NAME/spec/values.csv holds every figure below and the datasheet's tables are generated from it. "Extracted" means the netlist that the run's build/signoff/quaspad/netlists/quaspad_channel.spice holds, Magic's extraction of build/layout/quaspad_channel.gds with its capacitors, together with the kit's extracted flip-flop; the netlist column of values.csv reads "configured" for every row of a models configuration, so this table names the netlist instead. The mismatch rows at slow_hot and fast_cold come from doc/crossings.md, run by `make crossings` on revision a41e854, whose circuits and layout ad4729c keeps.

| Row | Limit | Result | Worst case | Netlist and run |
|---|---|---|---|---|
| quench time, onset to avalanche below 100 uA | at most 2.5 ns | 1.60 to 2.28 ns; at most 2.28 ns at the six crossings | slow_hot, vex 1.5, photon held at the anode crossing | extracted, CI ad4729c; crossings doc/crossings.md |
| rearm pulse (project row) | 0.5 to 1.0 ns | 0.550 to 0.863 ns | fast_cold (short end), slow_hot (long end) | extracted, CI ad4729c |
| release margin under the trip point (project row) | at least 200 mV | 503 to 639 mV | slow_hot | extracted, CI ad4729c |
| dead time, untrimmed | 28 to 52 ns | 28.86 to 50.52 ns, geometric mean 38.18 ns | fast_cold vex 3.0, slow_hot vex 1.5 | extracted, CI ad4729c (both configurations) |
| dead time, 30 mismatch samples | 28 to 52 ns | 28.41 to 29.27 ns at fast_cold, 48.88 to 50.80 ns at slow_hot | fast_cold | extracted, doc/crossings.md |
| dead-time mismatch, sigma over mean | at most 4% | 0.70% at tt; 0.79% at slow_hot, 0.63% at fast_cold | slow_hot | extracted, CI ad4729c at tt; doc/crossings.md at the other two |
| sense-threshold offset sigma | at most 25 mV | 4.11 mV | tt, 30 samples | schematic sense, CI ad4729c |
| sense trip point at code 00 (project row) | 300 to 800 mV | 445 to 576 mV, 513 mV at tt | slow_hot | schematic sense, CI ad4729c |
| anode recharge, 5 ns after reset starts | within 5% of vex | 0.04 to 0.33% | slow_hot, vex 1.5 | extracted, CI ad4729c |
| supply current at 1 Mcount/s | at most 20 uA | 9.57 uA | tt | extracted, CI ad4729c |
| every trim code counts, in order | 0 errors | 0 | tt | extracted, CI ad4729c |
| power-up in either supply order | 0 errors | 0 at every corner | | extracted, CI ad4729c |
| counting pattern, errors, with the counter's count through d_cosim | 0 | 0 at every corner and vex | | extracted, CI ad4729c |
| counting pattern, 30 mismatch samples (project row) | 0 in every sample | 0 | tt | extracted, CI ad4729c |
| dead time at the shortest code (stretch row, gates nothing) | 14 to 26 ns | 14.55 to 25.10 ns; 30 samples 14.36 to 24.91 ns at the two extreme corners | fast_cold vex 3.0 | extracted, CI ad4729c; doc/crossings.md |
| model against transistor count, 200 seeded arrivals at 10 Mphoton/s | at most 5% | 0% at tt, slow, fast and fast_cold, 0.74% at slow_hot | slow_hot | model against extracted channel, CI ad4729c |
| logic bench and reset test | 0 failures, 0 unknowns | 0 and 0 | | counter RTL in Icarus, CI ad4729c |
| counter flow: violations, worst slack at slow and fast Liberty with 5% derate | 0, at least 0 ns | 0 violations, 0.914 ns slow, 0.297 ns fast (hold) | fast, hold | stock OpenROAD flow on sky130hd, CI ad4729c |

The datasheet, doc/datasheet.md, describes the channel and its counter for their users and gives every row's figure at each corner, generated from CI ad4729c by `make datasheet`, with the photon, dead-time and count-rate plots (`make plots`), a picture of the drawn channel (`make layout-plot`) and the held photon's timing split at each corner. The counting bench also runs the counter through d_cosim, and its count equals the avalanches at every corner and vex in that run.

A photon held by the reset during rearm is the slowest to quench, because the rest of the pulse adds to its quench time. The quench bench measures the window from the anode falling through V_EX − RD·I_L to the end of rearm on an idle rearm in the same run, and places held photons at its start, middle and 0.9 of it, with one more 50 ps after a later rearm. On revision ad4729c the timer's timeout has cleared 0.35 to 0.76 ns before rearm ends at the five corners, because recovery clears the timer's hold directly, and the recovery latch's node recovery_n rises 0.06 to 0.12 ns after rearm falls (recovery, after its inverter, 0.14 to 0.28 ns). At slow_hot the held photon takes 0.66 ns of rearm after the crossing and 1.63 ns of response (vex 1.5 V). The datasheet's special cases give the split at every corner.

The drawn channel is 11742 um2 and passes DRC and LVS (`signoff run signoff/quaspad_channel.toml`). The area is far over the array's target, which stands in `signoff/pending` with the anode dip after rearm and the array tile that is not built yet.

`signoff run signoff/quaspad.toml --release` was run once, on revision a41e854, whose circuits, layout and benches ad4729c keeps. It ended SIGNOFF FAIL: lock and faults passed (3 of 3), and spec failed 2 of 21 items, both of them pending rows under which nothing failed any more (quench_time and rearm_width, met since the rearm change). Those rows were then removed from `signoff/pending`, and every row of the specification passed in that run, the stretch rows included. The release run was not repeated after the removal. It reported no other item; its notes were the rows shown at one corner with their reasons, the counting pattern's 0 in every mismatch sample, the block benches that no row uses and so were not run, and the project's own commands whose figures are taken as printed (model, logic, flow).

## Running it

The kit (sky130A under `PDK_ROOT`), ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (under `FLOW_HOME`) and the sign-off tool `signoff` must be on the machine, and Python 3.11 with numpy, matplotlib and pytest, which `.ci/run` installs. The model and its bench need numpy alone: the timer's R·C is read from a straight-line fit of the ramp's slope against its level, so scipy, which the specification lists for the model, is not used. The counting bench compiles the counter in each run folder and runs it inside ngspice through d_cosim, which finds ngspice's installed Icarus library (ivlng) by name. `signoff` is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off.

```
make        # the channel counting photons at the typical corner, no mismatch samples, figures printed (about 2 min 20 s on 8 cores)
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
