# quaspad channel datasheet

The quaspad channel is one pixel of a photon-counting SPAD image sensor, drawn in SKY130 at transistor level. It quenches each avalanche by the mixed active-passive technique and holds the diode off for a dead time of about 40 ns. That dead time comes from a ratiometric RC timer built from matched kit resistors and capacitors, so it stays uniform from pixel to pixel across an array. Each quenched avalanche gives one rising edge on `out`, a 1.8 V signal for the counter that follows.

![The drawn channel, 98.3 by 119.5 um](layout.png)

The picture is the channel's top cell as `make layout` draws it (`make layout-plot` renders it). The timer fills the upper half with its MIM capacitor array and the interleaved resistor row beside it. The control, with its two latches and the rearm pulse, sits in the middle. The anode side (load, pull-up and reset), the sense stage and the output shifter share the bottom row, which keeps the anode short and away from the timer.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| anode | inout | 0 to vq | SPAD anode. The cathode sits off chip at breakdown plus an excess voltage (vex) of 1.5 to 3.0 V |
| out | output | vdd | rises once for each quenched avalanche and stays high while the channel is busy |
| dt0, dt1, dt2 | input | vdd | static dead-time trim, two's complement, 000 untrimmed, 100 shortest |
| th0, th1 | input | vdd | static threshold trim, two's complement, 00 untrimmed |
| vq | supply | 3.0 to 3.6 V | quench supply for the anode side, the sense stage and the control |
| vdd | supply | 1.62 to 1.98 V | logic supply for the timer and the output |
| vss | supply | 0 V | ground and substrate |

The channel works over -20 to 85 C. In the testbenches `out` drives the clock pin of a sky130_fd_sc_hd__dfxtp_1 flip-flop, and the trim pins are driven through 10 kOhm.

## Normal operation

At rest the passive load, a long thick-oxide NMOS with its gate at vdd, holds the anode at 0 V, and the diode sits at breakdown plus vex. A photon starts an avalanche that charges the anode upward. When the anode crosses the sense stage's trip point (about 0.5 V at code 00), the busy latch sets and closes the PMOS pull-up, which drives the anode to vq. The diode then sits at or below breakdown, the avalanche current falls below the 100 uA latch current, and the avalanche stops. The passive load alone would also quench it, but more slowly, and the pull-up also keeps the diode off for the whole hold-off.

Busy leaves the channel through the level shifter as `out`, and `out` gated by vq-good starts the timer (`hold`). The timer charges its capacitor array through a segment of a res_high_po string and compares it with a tap of the same string, so the hold-off depends on R·C and the tap ratio but not on vdd. When the comparator trips, the recovery latch clears busy, the pull-up opens, and a short rearm pulse turns on the NMOS reset, which pulls the anode back to 0 V. A replica of the reset, discharging a small gate capacitor from vq, times that pulse, so the pulse follows the reset's own strength over process, supply and temperature. The project's limit for the pulse is 0.5 to 1.0 ns, and it lasts 0.55 ns at fast_cold and 0.86 ns at slow_hot. The sense stage is blanked while rearm is high, so it starts from idle when the pulse ends. The dead time runs from onset to the anode being back within 5% of vex.

![One photon at rest on the extracted channel](photon.png)

The plot shows one photon at rest at tt with vex 3.0 V on the extracted channel, drawn by `make plots` from a fresh `signoff sim signoff/quaspad.toml photon --corner tt` run, whose revision is in its title. The left column is the onset and quench, the middle one the whole hold-off, and the right one the rearm pulse and the recharge. The avalanche current falls through 100 uA about 1.3 ns after onset, and the anode is back at rest about 38 ns after onset.

The channel counts as a non-paralysable counter, whose count rate m at a photon rate n is close to n/(1 + n·τ) for a dead time τ. A photon that lands during the rearm pulse is counted once more when the pulse ends (see Special cases). The count-rate plot compares the model's count under Poisson arrivals with that law and with the transistors' count. It is drawn from doc/countrate.csv, which `make countrate` writes, and its title carries that file's first line, which names the run. In that run (doc/countrate.md, revision 6ba40a0, tt) the model's dead time is 38.52 ns, and on four seeded sequences of 200 arrivals at 5 to 40 Mphoton/s the extracted channel and the model counted the same photons (174, 151, 117 and 79). The points sit up to 3.5% off the curve only because 200 arrivals scatter about the long-run rate. In the sign-off run the model's count is within 0.74% of the transistors' at every corner (count_agreement, table below). The count-rate run was not repeated after the rearm and timer changes of revision ad4729c, so its curve and points are those of revision 6ba40a0.

![Count rate against photon rate](countrate.png)

## Trims

Both trims are static. They may change only while the SPAD bias is off (see the readout logic below, which loads them).

The dead-time trim switches capacitor units of the timer. The array draws ten 206 fF MIM units, of which nine switch onto the ramp and the tenth is a dummy tied to vss. Two units are always on, six are on at code 0, code 1 adds dt0's unit, code 2 adds dt1's two, and dt2, which carries the weight -4, removes four. The dead time therefore steps by one unit, about 4.8 ns at tt, from code -4 (two units) to code 3 (nine units).

The threshold trim switches native pull-down legs of the first sense inverter. More legs lower the trip point. Three of the five legs are on at code 00, th0 high removes one and th1 high adds two.

The figures below are from one `signoff sim signoff/quaspad.toml trims --corner tt` run at vex 3.0 V on the extracted channel, the one that CI made on revision ad4729c (its run.log prints a line for each code). The threshold column is the anode voltage at which detect rises on a photon's fast edge, which lies above the slow-ramp trip point of the threshold row because of the stage's delay. Every code gave exactly one out edge, and both columns are in order (function_trims row, 0 errors).

| dt2 dt1 dt0 | Code | Capacitor units | Dead time at tt |
|---|---|---|---|
| 100 | -4 | 2 | 18.90 ns |
| 101 | -3 | 3 | 23.82 ns |
| 110 | -2 | 4 | 28.62 ns |
| 111 | -1 | 5 | 33.35 ns |
| 000 | 0 | 6 | 38.20 ns |
| 001 | 1 | 7 | 42.97 ns |
| 010 | 2 | 8 | 47.67 ns |
| 011 | 3 | 9 | 52.33 ns |

| th1 th0 | Code | Legs on | Anode at detect, tt |
|---|---|---|---|
| 10 | -2 | 5 | 1211 mV |
| 11 | -1 | 4 | 1284 mV |
| 00 | 0 | 3 | 1386 mV |
| 01 | 1 | 2 | 1546 mV |

### Dead time

On the extracted channel the dead time at code n is close to F + m·u, where m is the number of capacitor units on the ramp (six at code 0, two at code -4), u is the time that one unit adds and F is the fixed part. We take u and F from the two codes that the deadtime and deadtime_short benches run, u = (t(000) - t(100))/4 and F = t(000) - 6u, so a code lands where the line through those two points puts it.

The fixed part has five pieces. The ramp's own part is the time that the ramp spends charging capacitance that no code switches: about 18 fF of ramp wire (13 fF of it to vss), the input pair's gate and the discharge switch's drain, and the bottom plates of the units that are switched off, each of which hangs about 11 fF of wire and switch drain in series with its unit. It also holds the lift of the tap, whose 50 kOhm source takes up the input pair's channel charge as the ramp comes near, so the ramp must climb a little past half of vdd. The comparator piece runs from the ramp passing the tap to timeout rising. For both of these we take the code-0 value less 6/4 of its change from code 000 to code 100, so that the pieces add up to F.

| Piece of F, vex 3.0 V | tt | slow_hot | fast_cold |
|---|---|---|---|
| onset to hold rising (sense, busy latch, shifter, hold gate) | 2.08 ns | 2.66 ns | 1.74 ns |
| hold rising to the timer's switches (hold inverter) | 0.16 ns | 0.24 ns | 0.11 ns |
| ramp's own part | 3.64 ns | 4.25 ns | 3.01 ns |
| comparator, ramp past the tap to timeout | 1.34 ns | 1.84 ns | 0.99 ns |
| timeout to the anode back within 5% (recovery, pull-up release, rearm, recharge) | 2.02 ns | 2.76 ns | 1.55 ns |
| F | 9.24 ns | 11.74 ns | 7.39 ns |
| u | 4.82 ns | 6.35 ns | 3.58 ns |

At vex 1.5 V the sense stage trips later, which adds 0.57 to 0.67 ns to the first piece and 0.04 to 0.06 ns to the last, so F is 9.90 ns at tt, 12.37 ns at slow_hot and 8.10 ns at fast_cold. The dead times behind F and u come from `signoff sim signoff/quaspad.toml deadtime --corner C --samples 0` and the same with `deadtime_short`, on revision bf31173. The pieces come from the decks of those runs, rerun from their run folders with the hold, hold_b, ramp, tap and timeout nodes saved, and they add up to the benches' dead times within 0.02 ns. The ramp's wire and bottom-plate capacitances are read from the run's extracted netlist (build/signoff/quaspad.sim.deadtime/netlists/quaspad_channel.spice). The block benches split the same path on the schematics with estimated wire loads: `signoff sim signoff/quaspad.toml block_timer` prints the switch, ramp and comparator parts of the hold-off, and the model bench prints the sense delay (onset to hold) and the rearm time (timeout to rearm ending).

With six units at code 0 and two at code -4 both codes sit on the geometric means of their windows, sqrt(28·52) = 38.16 ns and sqrt(14·26) = 19.08 ns, when F is about a quarter of the untrimmed dead time. The charging segment (two res_high_po units of 35.3 um) sets the untrimmed centre, and the geometric mean of the longest (slow_hot, vex 1.5 V) and shortest (fast_cold, vex 3.0 V) dead times moves by about 0.86 ns per um of unit length. On revision bf31173 those means are 38.17 ns at code 000 and 19.10 ns at code 100.

| Dead time, extracted channel, bf31173 | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| code 000, vex 1.5 V | 38.85 ns | 47.59 ns | 31.46 ns | 50.49 ns | 29.56 ns |
| code 000, vex 3.0 V | 38.18 ns | 46.96 ns | 30.76 ns | 49.87 ns | 28.85 ns |
| code 100, vex 1.5 V | 19.55 ns | 23.52 ns | 16.37 ns | 25.08 ns | 15.25 ns |
| code 100, vex 3.0 V | 18.89 ns | 22.90 ns | 15.68 ns | 24.45 ns | 14.54 ns |

The control and sense changes made after revision bf31173 (the early timer clear, the shorter rearm pulse and the doubled sense legs) move these dead times by less than 0.1 ns. The tables under Figures hold the figures of the final CI run.

## Figures

Each figure of the tables below comes from a sign-off run, at the corner of its column. The corners are those of the specification's locked limits: tt (1.8 V, vq 3.3 V, 27 C), slow (ss, high R and C, 1.62 V, vq 3.0 V, -20 C), fast (ff, low R and C, 1.98 V, vq 3.6 V, 85 C), slow_hot (as slow at 85 C) and fast_cold (as fast at -20 C). Rows that depend on the excess voltage are run at vex 1.5 and 3.0 V, and the mismatch rows take 30 samples with fixed seeds at the corners that their rows name.

The last column says what each row simulates:
- extracted channel: the drawn channel from build/layout, extracted with capacitance only, with the next stage's flip-flop from the kit's layout. These are the quench, release margin, rearm, dead-time, recharge, supply-current, counting, trim and power-up rows.
- schematic sense: the sense stage's circuit with its own wire estimates, for the threshold rows.
- model: the Python count-rate model, whose count is compared with the extracted channel's count.
- counter RTL: the counter's self-checking bench and its reset test in Icarus.
- counter routed layout: the counter after the kit's stock OpenROAD flow on sky130hd.

The netlist column of spec/values.csv reads 'configured' for every row of the models configuration, whatever it simulates, so these sources are taken from the table in doc/datasheet_tables.py. The run's netlists folder (build/signoff/quaspad/netlists) holds what was simulated, Magic's extraction of the channel with its capacitors for the channel rows. The analog configuration's dead-time row reads 'layout' there.

Every row is met at every corner, the stretch rows included. A row for which the run gave no figure is named under its table.

<!-- figures begin: generated by doc/datasheet_tables.py -->

The tables below are generated by doc/datasheet_tables.py from spec/values.csv of .ci/run of 2026-12-24 (1628 s, SIGNOFF PASS for both configurations), on revision ad4729c. A blank cell is a corner at which the run gave no figure for that row. A row marked pending stands in signoff/pending, unmet or not built yet, with its reason.

Configuration signoff/quaspad.toml:

| Row | Condition | Limit | tt | slow | fast | slow_hot | fast_cold | Simulated |
|---|---|---|---|---|---|---|---|---|
| quench time | vex=1.5 | at most 2.5 ns | 2.095 ns | 2.115 ns | 2.093 ns | 2.283 ns | 1.974 ns | extracted channel |
| quench time | vex=3.0 | at most 2.5 ns | 1.858 ns | 1.96 ns | 1.804 ns | 2.246 ns | 1.595 ns | extracted channel |
| release margin under the trip point |  | at least 200 mV | 574.2 mV | 542.7 mV | 606.7 mV | 503 mV | 639.2 mV | extracted channel |
| rearm pulse |  | 0.5 to 1 ns | 0.6786 ns | 0.7026 ns | 0.6594 ns | 0.8632 ns | 0.55 ns | extracted channel |
| untrimmed dead time | vex=1.5 | 28 to 52 ns | 38.85 ns | 47.62 ns | 31.46 ns | 50.52 ns | 29.56 ns | extracted channel |
| untrimmed dead time | vex=3.0 | 28 to 52 ns | 38.2 ns | 47.01 ns | 30.78 ns | 49.9 ns | 28.86 ns | extracted channel |
| dead-time mismatch | sigma/mean of 30 samples | at most 0.04 | 0.007039 |  |  |  |  | extracted channel |
| dead time at the shortest code (stretch) | vex=1.5 | 14 to 26 ns, gates nothing | 19.55 ns | 23.55 ns | 16.38 ns | 25.1 ns | 15.25 ns | extracted channel |
| dead time at the shortest code (stretch) | vex=3.0 | 14 to 26 ns, gates nothing | 18.9 ns | 22.94 ns | 15.69 ns | 24.49 ns | 14.55 ns | extracted channel |
| dead-time mismatch at the shortest code (stretch) | sigma/mean of 30 samples | at most 0.04, gates nothing | 0.006231 |  |  |  |  | extracted channel |
| anode recharge 5 ns after reset starts | vex=1.5 | at most 5 % | 0.1319 % | 0.2693 % | 0.07487 % | 0.3323 % | 0.09033 % | extracted channel |
| anode recharge 5 ns after reset starts | vex=3.0 | at most 5 % | 0.06591 % | 0.1346 % | 0.03743 % | 0.1661 % | 0.04521 % | extracted channel |
| supply current at 1 Mcount/s |  | at most 20 uA | 9.568 uA |  |  |  |  | extracted channel |
| counting pattern errors | vex=1.5 | 0 | 0 | 0 | 0 | 0 | 0 | extracted channel |
| counting pattern errors | vex=3.0 | 0 | 0 | 0 | 0 | 0 | 0 | extracted channel |
| counting pattern errors under mismatch | worst of 30 samples | 0 | 0 |  |  |  |  | extracted channel |
| trim code errors |  | 0 | 0 |  |  |  |  | extracted channel |
| power-up errors |  | 0 | 0 | 0 | 0 | 0 | 0 | extracted channel |
| sense threshold offset | sigma of 30 samples | at most 25 mV | 4.115 mV |  |  |  |  | schematic sense |
| sense trip point at code 00 |  | 300 to 800 mV | 513.4 mV | 485.8 mV | 543.6 mV | 445.2 mV | 576.5 mV | schematic sense |
| model count against transistors |  | at most 5 % | 0 % | 0 % | 0 % | 0.7353 % | 0 % | model against extracted channel |
| counter bench failures |  | 0 | 0 |  |  |  |  | counter RTL |
| counter unknowns after reset |  | 0 | 0 |  |  |  |  | counter RTL |
| counter routing violations |  | 0 | 0 |  |  |  |  | counter routed layout |
| counter slack at the slow Liberty corner |  | at least 0 ns | 0.9144 ns |  |  |  |  | counter routed layout |
| counter slack at the fast Liberty corner |  | at least 0 ns | 0.2974 ns |  |  |  |  | counter routed layout |

Configuration signoff/quaspad_channel.toml:

| Row | Condition | Limit | tt | slow | fast | slow_hot | fast_cold | Simulated |
|---|---|---|---|---|---|---|---|---|
| untrimmed dead time | vex=1.5 | 28 to 52 ns | 38.85 ns | 47.62 ns | 31.46 ns | 50.52 ns | 29.56 ns | extracted channel |
| untrimmed dead time | vex=3.0 | 28 to 52 ns | 38.2 ns | 47.01 ns | 30.78 ns | 49.9 ns | 28.86 ns | extracted channel |

<!-- figures end -->

![Dead time against corner](deadtime.png)

The dead-time plot shows the untrimmed dead time at each corner for both excess voltages, against the window of the dead_time row. `make plots` draws it from the sign-off run named in its title. The longest dead time is at slow_hot and the shortest at fast_cold, because R·C and the fixed delays are largest at high R and C and both grow when hot.

## Special cases

### Supply sequencing

The SPAD bias must be applied after vq is up and removed before vq goes down. With vq at 0 V and the diode biased, the anode clamps at about 0.6 V on the pull-up's drain diode, and the avalanche never quenches. It then holds a few hundred microamps (381 uA at tt with vex 3.0 V in a `signoff sim signoff/quaspad.toml powerup --corner tt` run on revision f168a78), which flows into the substrate. With vq off nothing on the chip can raise the anode, so no on-chip fix exists and this rule is a limit of the channel (design review, finding 8). The power-up bench records that case and judges nothing on it.

vq and vdd themselves may come up in either order. Both latches are held clear until both supplies are good, and `out` idles low, so neither order gives a count (startup row). The testbenches apply the SPAD bias after both supplies are up.

### Photon held in rearm

A photon can land while rearm is pulling the anode down. The reset then carries the avalanche (about 300 uA at vex 1.5 V and 580 uA at 3.0 V), the anode stays well under the trip point, and the avalanche cannot be quenched until rearm ends. When the pulse ends, the released sense sees the held avalanche as an ordinary rising anode, so the photon is counted once more and quenched as usual. The rest of the pulse adds directly to that photon's quench time, so the worst photon is the one that lands as the anode falls through V_EX − RD·I_L, the first moment it can carry the latch current.

Its quench time splits at the end of rearm into the part of the pulse still to run after that crossing and the response once rearm ends. Two things keep the response short. Recovery pulls the timer's hold low as soon as it sets, so timeout has cleared well before the pulse ends, and the recovery latch then releases on the pulse's own end: recovery_n, which gates the busy set, rises about 0.1 ns after rearm falls. The response is then mostly the sense stage and the pull-up, close to a photon at rest. The quench bench measures the window W from the crossing to the end of rearm on an idle rearm, places held photons at 0, W/2 and 0.9·W and one more 50 ps after a later rearm, and prints the split for each. The table gives the photon at the crossing, the worst of them.

| Corner, vex | W | held photon at the crossing | rearm after the crossing | response after rearm | recovery_n rises after rearm | recovery falls after rearm | timeout cleared before rearm ends | rearm pulse |
|---|---|---|---|---|---|---|---|---|
| tt, 1.5 V | 0.515 ns | 2.095 ns | 0.516 ns | 1.579 ns | 0.090 ns | 0.198 ns | 0.636 ns | 0.679 ns |
| tt, 3.0 V | 0.606 ns | 1.858 ns | 0.607 ns | 1.251 ns | 0.090 ns | 0.198 ns | 0.636 ns | 0.679 ns |
| slow, 1.5 V | 0.532 ns | 2.115 ns | 0.534 ns | 1.582 ns | 0.121 ns | 0.253 ns | 0.347 ns | 0.703 ns |
| slow, 3.0 V | 0.637 ns | 1.960 ns | 0.639 ns | 1.322 ns | 0.121 ns | 0.253 ns | 0.347 ns | 0.703 ns |
| fast, 1.5 V | 0.496 ns | 2.093 ns | 0.497 ns | 1.596 ns | 0.070 ns | 0.167 ns | 0.762 ns | 0.659 ns |
| fast, 3.0 V | 0.579 ns | 1.804 ns | 0.581 ns | 1.223 ns | 0.070 ns | 0.167 ns | 0.762 ns | 0.659 ns |
| slow_hot, 1.5 V | 0.656 ns | 2.283 ns | 0.658 ns | 1.625 ns | 0.124 ns | 0.277 ns | 0.725 ns | 0.863 ns |
| slow_hot, 3.0 V | 0.787 ns | 2.246 ns | 0.789 ns | 1.458 ns | 0.124 ns | 0.277 ns | 0.725 ns | 0.863 ns |
| fast_cold, 1.5 V | 0.414 ns | 1.974 ns | 0.416 ns | 1.558 ns | 0.059 ns | 0.140 ns | 0.569 ns | 0.550 ns |
| fast_cold, 3.0 V | 0.483 ns | 1.595 ns | 0.484 ns | 1.112 ns | 0.059 ns | 0.140 ns | 0.569 ns | 0.550 ns |

The table was printed by `python3 doc/quench_split.py build/signoff/quaspad/spec/quench` from the quench bench's logs of the CI run of revision ad4729c (the same run as the tables under Figures). Times of vq-domain nodes are taken at vq/2.

The held photon is slowest at slow_hot with vex 1.5 V, 2.283 ns against the limit of 2.5 ns. The crossings of the specification's ranges give at most the same figure (ss with low R and C, doc/crossings.md).

### Shortest dead-time code

The stretch row dead_time_short asks for 14 to 26 ns at code -4 and gates nothing. Code -4 keeps two of the six units of code 0, so that with the fixed part F both codes sit on the geometric means of their windows (see Dead time under Trims). It reads 14.55 ns at fast_cold and 25.10 ns at slow_hot, and 30 mismatch samples at those corners stay between 14.36 and 24.91 ns (doc/crossings.md).

### Anode dip after rearm

The anode dips about 0.1 V below rest for about 0.1 ns after rearm falls, because the sense stage's charge dummy is driven by rearm inverted and turns on one inverter later than the reset turns off. The recharge bench prints the dip as kick_dip_mv: 91.6 to 106.9 mV at the five corners in the CI run of revision ad4729c, and 91.4 to 106.8 mV at the six crossings of doc/crossings.md. It shows in the right column of the photon plot. No row bounds the dip, which lasts far less than the sense stage's delay, and the recharge row, judged 5 ns after rearm rises, is met at every corner. A slower rearm fall would let the dummy keep up, but its time would add to the held photon's quench. It stands in signoff/pending as kick_dip, with the attempts made.

## Readout logic

The counter `quaspad_counter` (rtl/quaspad_counter.sv) counts the pixel's out edges and is read and trimmed from a readout clock. It is synthesised and routed by the kit's stock OpenROAD flow on sky130hd (`make flow`).

| Pin | Direction | Clock | Function |
|---|---|---|---|
| out | input | its own | the channel's out: one rising edge for each quenched avalanche |
| clk | input | its own | readout clock, 20 ns in the flow's constraints |
| reset_n | input | asynchronous | clears every register and the count while low |
| enable | input | clk | counting is allowed while high; counting starts only when the last frame's readout is done |
| trim_shift, trim_in | input | clk | while trim_shift is high, each clk edge shifts trim_in into the trim register, dt0 first |
| dt0, dt1, dt2, th0, th1 | output | clk | the static trims, wired to the channel's trim pins |
| trim_out | output | clk | the bit shifted out of the trim register, for the next pixel's trim_in |
| count_shift, count_in | input | clk | while count_shift is high, each clk edge shifts count_in into the readout register |
| count_out | output | clk | the readout register's top bit, most significant bit of the count first, for the next pixel's count_in or the array's output |

- `out` clocks a 12-bit counter that stops at 4095. The count enable is captured in one flip-flop on out's rising edge, and the counter steps on out's falling edge only while that flip-flop is set, so all twelve bits act on one settled value (design review, finding 15).
- A frame: raise `enable`, and counting starts at the next clk edge. Drop `enable`; counting stops at the next clk edge. Three clk cycles (60 ns) later the frozen count is copied into the readout register, and one cycle after that the counter's asynchronous clear is asserted for one cycle and released, all from clk. The wait is longer than the longest dead time, 52 ns, so an out pulse that was under way when counting stopped has ended. A faster clk needs a larger SETTLE_CYCLES parameter. The next frame can start two cycles after the clear.
- Readout: after the copy, hold `count_shift` high; each pixel's 12 bits leave on count_out, most significant first, followed by the bits of the pixel behind it in the chain.
- Trims: shift five bits per pixel with `trim_shift` high, dt0 first, the last pixel's bits first. The trims may change only while the SPAD bias is off, when out is quiet; this is why they shift on clk and not on out (design review, finding 9).
- The enable, trim and count chains are constrained against clk with a fifth of its period on each side for the wires between pixels; out and clk are declared asynchronous to each other, since the count crosses between them only while frozen.

## Source of the figures

The tables between the markers above are written by doc/datasheet_tables.py from the spec/values.csv that `signoff run` leaves for each configuration. After a run of both configurations in signoff/, the tables and plots are brought up to date with

```
make datasheet plots RUN="name of the run" REVISION=abc1234
```

which reads build/signoff/quaspad/spec/values.csv and build/signoff/quaspad_channel/spec/values.csv (VALUES_MODELS and VALUES_CHANNEL override them). The script fails on a missing file, an unparsed line, a row or corner that the configuration does not hold, or a netlist column that contradicts its source table. `make plots` simulates the photon afresh and fails if doc/countrate.csv is missing. `make layout-plot` draws doc/layout.png from build/layout/quaspad_channel.gds with the Python named by PYTHON_EXE, which must have the klayout module. The trim, power-up and photon figures quoted in the text name their own runs.
