# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix taken. Figures are from `signoff sim signoff/quaspad.toml BENCH` on the schematics unless the entry says otherwise.

## Phantom count in the microsecond benches

The power-up bench showed two out edges for one photon, and the power bench read 6.86 uA where a finer run read 5.35 uA. Both decks run for more than 4 us with a 1 ns print step, which ngspice also takes as its largest time step. With its default truncation-error tolerance (trtol 7) it stepped across the 1 ns rearm pulse in a few points, so the anode was still high when rearm ended and busy set again. We tightened the tolerance to trtol 1 for every run in the sign-off configuration. The power figure then agrees with a run forced to 20 ps steps within 0.1% (5.354 against 5.349 uA), in 5 s instead of 137 s.

## Trim and power-up sweeps lost their parameters

The trims and power-up benches sweep a parameter with `alterparam` and `reset`. After the first sweep point ngspice reported that the parameter did not exist. The edge-counting script is read with `source`, which loads it as a circuit of its own, so the next `reset` reloaded the script instead of the channel. Both benches now make every run first and then count edges in each run's plot.

## Release race between detect and the set

In the first cut, rearm ended on its 1.3 ns limit in every normal cycle because detect fell 1.4 to 1.5 ns after rearm rose. The busy set returned 0 to 0.1 ns before detect fell, and only the weak set stack kept the channel from counting the stale detect. The sense stage is ratioed (a weak pull-up against native legs, for the low trip point), so detect falls about 0.7 ns after the anode crosses the trip point, and the 3.5 um reset took 0.67 ns to bring the anode there because it saturates at 1.25 mA. The fix is in finding 16 of the design review: a 7 um reset, a faster sense release, and control timers counted from recovery. Detect now falls 1.04 to 1.10 ns after rearm rises, and recovery ends on detect low.

## Held photon slowed by the stronger reset

With the 7 um reset alone, a photon held during rearm sits below the trip point, so detect falls during the hold and the quench waits for detect to rise again after rearm. The held-photon quench time rose from 1.92 to 2.41 ns at the slow corner, close to the 2.5 ns limit. Ending rearm on its own short timer (about 1.1 ns) instead of on recovery brought it back to 2.13 ns for a photon 0.2 ns into rearm (2.21 ns for one 0.1 ns in, which the quench bench now also runs).

## Leakage at the fast corner

Two blocks drew far more than expected at ff and 85 C. The sense stage's native legs at 0.9 um length drew 1.25 uA at rest with Vgs at 0, so they were made 1 um long (0.67 uA at fast now). The timer's 0.15 um PMOS switches leaked about 50 nA/um, which made its idle current 572 nA. All its PMOS devices are now 0.18 um or longer (9 nA idle at fast).

## Held photon too slow at 85 C with vq 3.0 V

A second review simulated the channel at hot, low-supply conditions that the three sign-off corners do not reach. A photon held during rearm took 2.63 ns to quench at ff, 85 C, vdd 1.62 V and vq 3.0 V (a crossing of the specification), 2.97 ns at tt and 3.37 ns at ss, against the 2.5 ns limit. At 85 C the held anode sits at 0.23 to 0.26 V and the sense does not release before rearm ends, so detect stays high and busy waits for the long recovery timer. That timer is a starved transistor on a gate capacitor, and its delay spreads 2.5 times between ff cold and ss hot.

Two attempts were run. Widening the release PMOS behind the timer to 6 um gained 0.12 ns and was kept. Replacing the starved transistor with two 16.6 kOhm poly units on a 37 fF gate capacitor brought the hot cases to 1.80 ns (ff), 2.07 ns (tt) and 2.34 ns (ss), but the timer then ran out only 0.11 ns after detect fell in a normal cycle at tt, which brings back the release race. It was not kept. The case stands in signoff/pending until the sense stage is held released during rearm, which removes the need for the long timer.

## Budgets of the plan that the first cut misses

These are design targets of the channel plan, not rows of the specification. Every row still passes at the three sign-off corners.

| Budget | Target | First cut | Where measured |
|---|---|---|---|
| onset to detect | 0.55 ns at tt | 0.65 ns | anode block bench, tt, vex 3.0 |
| timer current from vdd during hold | about 50 uA | 81 uA at tt, 102 uA at fast | timer block bench |
| comparator tail during hold | 20 uA or more | 16 uA early in the hold, 20 to 21 uA at the trip, slow corner | timer block bench |
| load resistance at rest | 30 to 100 kOhm | 27 kOhm at ff, -20 C, vdd 1.98 V | scratch run of the load alone |
| out edges | 0.1 to 0.2 ns | 0.22 ns rise, 0.18 ns fall at slow | anode block bench |

The timer's larger current costs about 2.9 pC a count against 2.2 pC in the plan; the channel draws 6.0 uA at 1 Mcount/s against the 20 uA limit.

## Extraction counted the MIM units twice

The first timer layout extracted 11% slow (40.42 against 36.30 ns of hold-off at tt). Magic counts the metal4-to-metal3 capacitance inside every MIM unit, about 8 fF a unit at full cover, which the kit's MIM model already holds, and a solid metal4 ramp plate covered the whole array. Each unit's top-plate contact is now a band over a fifth of its height, joined by straps, and the ramp runs on its own metal4 track. The timer's extraction shift fell to 6.9%. The dead time is centred on this extraction, which is the closer one to silicon.

## Comparator output too slow in the drawn timer

The comparator's output first ran 67 um to the logic and carried 15 fF, 6 fF of it to hold, which added about 1 ns to the hold-off. The sharpening inverter now sits next to the comparator.

## Comparator tail in triode at the slow corner

With the standard thin-oxide input pair the tail sat in triode at slow and gave 15.5 uA in mid-hold against the 20 uA target. The pair is now nfet_01v8_lvt, which gives 18.7 uA in mid-hold and 24 uA at the trip. The timer's own sigma/mean rose from 0.88% to 1.05% (30 samples at tt). The target is still missed early in the hold-off, and a sixth tail unit would cost about 6 uA of hold current.

## Layout rules met while the blocks were drawn

- Guard-ring devices placed edge to edge broke metal1 and contact spacing between their rings, and a switch ring 0.21 um from a native ring broke diff/tap.3 (0.27 um). Devices are now spaced 0.35 um apart and the native row was raised.
- A thick device whose p-well sat on the block's origin put the thick-oxide marker 5 nm below the block. Those devices were raised by 10 nm.
- Metal2 that stopped flush with a via broke m2.5. Pin strips now run 0.03 um past their vias.
- The sense stage's vdd well and the shifter's thick-oxide well broke nwell.8 (2 um) when abutted. Every block keeps its wells 1 um inside its side edges.
- Multi-finger short-gate devices get their gate contacts on alternate sides, and the unused pads were under the metal1 minimum area. A poly bar joins the fingers and the unused pads are stretched.
- Blocks abutted with rails of different supplies at one height shorted vq to vdd and vss in LVS. The top cell keeps a 1 um gap between blocks, bridges the anode strip across it and brings every rail to its own strap.

## Magic batch runs that stopped half way

- Reusing a device instance name across block scripts (`xswitch`) made the device generator treat it as an existing instance when the scripts were sourced in one session, and the run stopped. Every instance name now starts with its block's name.
- Writing device cells in the middle of a script made Magic report a timestamp error on save. The timer generates each device in a scratch cell and writes it before placing it.
- A run that found .mag files of an earlier run in its working folder failed to read the generated subcells. `make layout` starts from an empty build/layout.

## Rearm pulse spread against the late held photon

A photon held 0.5 ns after the anode falls through V_EX − RD·I_L must still land inside rearm, so the pulse has to last that crossing time plus 0.5 ns at fast_cold and stay under 1.0 ns at slow_hot. The first replica, with a detector near vq/2 and the 7 um reset, spread 1.72 times over the corners. A 14 um reset with a detector near 2.0 V gave 1.45 and 46 ps of spare time at fast_cold. The kept version trips near 2.25 V and ends the pulse through a faster NAND, which gives 0.709 to 0.943 ns, a spread of 1.33. A trip near 2.7 V spread less but sat too close to vq at 3.0 V, and the pulse then stopped following the replica.

## Slow timeout into the vq domain

The first cross-coupled shifter raised timeout_q 1.1 ns after timeout, while the recovery pull-up fought the set. timeout_q is now buffered and the release is taken from shift_b, which falls in one stage.

## Slow recovery release at slow_hot

The recovery release came 0.77 ns after rearm fell, through three series PMOS and a slow timeout_q fall, which delayed the second count of a held photon. The pull-up was rewritten with two PMOS in series, and the release now comes 0.2 to 0.3 ns after rearm falls.

## Light source that started the channel busy

The new bench light source had an integrator node with no DC path, so the operating point failed and ngspice fell back to a transient operating point with the channel busy. Those nodes are now cleared for the first nanosecond and every photon is gated by its level, which also removed a glitch photon while a time node was being cleared.

## Drawn channel behind its circuits

The control was drawn from the first rearm version, and four sizes changed after it (replica capacitor, detect diode, done inverter and the pulse-end PMOS). Changing only the script's device table broke the drawing: the wider two-finger NAND PMOS pushed row p1 to the right onto the columns of row n1 (101 metal2 and 13 metal1 spacing errors), and the taller replica capacitor put its vss pads under the detect and done_n tracks (detect shorted to vss). Row p1 now starts 0.79 um further left, and the capacitor's pads stayed on locali while it was tall. Raising the two tracks instead made new shorts where longer columns met, and was reverted. Later resizes moved the done inverter halves to the ends of their tracks and made channel a 2 um taller; on the way, seen_n was drawn with its drain on the left pad to clear a quench_n column, and the hold and vq_low tracks were swapped to clear each other's columns. When the busy set stack grew to 8 um, a pad via of busy_n1 came to sit above its own track and got no metal2 over it (met2.2 and met2.5); the script's connect step now covers such a via from its far end, and the set stack sits where no NMOS-side track crosses it.

## Sense dummy cut off from the anode

Widening the clamp to 4 um raised the switch row, and the charge dummy, which shares its bottom with it, no longer reached the anode strip. Stretching its metal1 pads down to the strip ran them onto the dummy's own guard bar, which shorted the anode to vss without a DRC error. The pads now take the anode from the strip on metal2, with a via on each pad. Widening the output PMOS to 5 um then raised the vq rail, and the blanking PMOS pair, which hung from it, brought its gate strip onto the rearm_n lane; the pair now keeps its height, and its guard bars are joined up to the rail.

## Trim-order miss at tt

After the rearm change, the trims bench gave anode-at-detect levels out of order at tt: the twelfth run of the deck (th code +1) detected 0.26 ns after the photon, at 1076 mV, where the same code run alone, or last in a sequence of five th runs, detected 0.82 ns after it. The failing run's operating point was not inspected. With both latches started clear by an .ic in bench/supplies.sp, the same deck gives 1147, 1216, 1312 and 1463 mV in order and no error.

## Held photon slower on the extracted channel

On the drawn channel the held photon took 2.97 ns to quench at slow_hot (2.18 ns on the schematic), and rearm lasted 1.24 ns. The extraction put 22 fF of wire on quench_n, 18 fF on busy and 16 fF on hold, where the estimates had been 3 to 5 fF, and 26 fF on done_n, which had none. Two paths became critical. The recovery latch waits for the timer to clear, which runs through busy, the output shifter, hold and the comparator, and this took 3.3 ns after recovery started, so the latch released after the held avalanche had already been seen. The rearm pulse's own delay grew with the load on done, done_n and rearm. The shifter's input PMOS (1 to 3 um) and the hold pull-down (0.42 to 1.26 um) take the timer's clearing off the held photon's path. The done inverter (4 to 8 um) and the rearm pull-down (6 to 12 um) shorten the pulse, and the replica capacitor was cut from 6.5 to 2 um, because the detector and driver now set most of the pulse. The clamp (2 to 4 um) lets the sense input follow the anode once rearm ends, and the busy set stack (4, 4, 6 to 8, 8, 12 um) and the sense output inverter (3 and 1.5 to 5 and 2.5 um) speed the last two stages. A detector with twice the pull-up was tried on the extracted netlist and the quench bench then saw no later rearm pulse at slow_hot, and a wider replica NMOS (1 um) lost the late held photon at fast_cold, so neither was kept. The pulse still spreads 1.57 times from fast_cold to slow_hot, while the late held photon needs about 0.65 ns at fast_cold, so the rearm width at slow_hot and the held photon's quench there are left open (see the README and signoff/pending).

## Blocks sourced into one Magic session

Sourcing every block script into one Magic session let a global variable of one script (rows) clash with another, and the top cell's GDS then lost the high-resistance poly marker of every timer resistor, so the extraction read them as generic poly. Every block now runs in a Magic process of its own and the top cell reads the blocks' GDS back as they were written. Contact areas in Magic hold the cut and its border, so the top cell's via2 and via3 areas are 0.28 and 0.32 um, and the metal2 pad of a via2 runs along its pin for the enclosure on two opposite edges.

## Model bench stopped at the fast corners

The first CI run of the model bench gave no count_agreement figure at fast and fast_cold: ngspice stopped both the anode-side block run and the 200-arrival run with "pdits is negative" from its BSIM4 model check, on the native 5 V NMOS of the sense stage. On the ff process corner, at 85 C and at -20 C alike, that device's model bin fails the check. The bench wrote its own .spiceinit in each run folder, which took the place of the one the sign-off's runs read, and that one sets ng_nomodcheck. The bench now sets ng_nomodcheck too, as the sign-off's own runs do. Rerun at fast_cold: 157 counts on the model and on the transistors (`signoff sim signoff/quaspad.toml model --corner fast_cold`).

## Model bench under the planted timer fault

With the timer's charging segment cut to one unit, the model bench stopped instead of reporting a figure, for two reasons. Its ramp fit took the first crossing of the ramp over the tap, and under the fault the ramp passes the tap just after hold rises, before the real crossing. And under a circuit fault the extraction names only the top cell's nets, so the bench's start condition on the recovery latch's inner node named a node that did not exist, and ngspice failed. The bench now takes the last crossing of the ramp over the tap before timeout rises, and leaves out that one start condition when the node is not named (it still fails if quench_n is missing). Under the fault it then reports 13.9% at tt in a patched copy, and CI finds the fault at every corner.

## Quench bench bound by fixed photon delays

The quench bench held photons 0, 0.2 and 0.5 ns after the anode fell through V_EX − RD·I_L during rearm, and failed unless each still carried 100 uA when rearm fell. A fixed delay tells where a photon lands in the pulse at one corner only. At fast_cold the 0.5 ns photon landed 0.081 ns before rearm ended, so the bench itself ruled out a pulse short enough for slow_hot. The bench now measures the window W from that crossing to the end of rearm on an idle rearm early in the run, inside the simulation, and places the held photons 0, W/2 and 0.9·W after the crossing in the next three rearms. One more photon lands 50 ps after a later idle rearm ends and must give exactly one avalanche and one out edge. The rearm width and the release margin come from the first idle rearm, and the counting bench places its held photon at 0.9·W in the same way.

On the extracted channel of revision fcc73ff, with the benches of revision 6b2f20b, `signoff sim signoff/quaspad.toml quench --corner slow_hot --samples 0` still misses the quench row at 2.577 ns, and the worst case is still the photon at the crossing. The quench time of a held photon splits at the end of rearm into the rearm still running after the crossing and the response once rearm ends.

| vex | W | at the crossing | W/2 | 0.9·W | at rest | 50 ps after rearm | rearm after the crossing | response |
|---|---|---|---|---|---|---|---|---|
| 3.0 V | 1.040 ns | 2.577 ns | 2.059 ns | 1.654 ns | 1.520 ns | 1.582 ns | 1.042 ns | 1.536 ns |
| 1.5 V | 0.908 ns | 2.404 ns | 1.953 ns | 1.601 ns | 1.557 ns | 1.557 ns | 0.910 ns | 1.494 ns |

The response waits for the recovery latch. In the same run the timer's timeout cleared (shift_b falling through vq/2) 0.36 ns after rearm fell, recovery_n rose 0.95 ns after it and recovery fell 1.47 to 1.49 ns after it, for every held photon at both vex. The idle rearm lasted 1.115 ns, with a release margin of 511 mV.

## Blocks redrawn at the doubled sense legs and the early timer clear

Drawing the new sizes of the sense and control into the old scripts failed in six places. The first five were found by DRC and LVS of the block alone, the last by listing where the script's metal2 columns overlap.

- The 4 um leg switches now reach as low as the clamp, and the charge dummy, which was placed from the switches' bottom, slid 2 um down across the anode strip. Its gate lost rearm_n (LVS) and its pads broke met2.2. The dummy is now placed from the switch pads' top, where it was before.
- The 2.2 um legs lifted the output inverter, which stood on their well, and with it the block by 1.1 um, which would have moved the control and the timer. The inverter now hangs from the switch row, so the height stays, and its PMOS well moved 0.36 um right to keep 0.76 um from leg 2's guard ring (diff/tap.20).
- The two-finger release PMOS made row p2 1.58 um longer, and the devices after them no longer sat over the recovery latch's columns in row n2. Two pairs of columns merged (recovery with supply_ok, recovery_n with recovery), which DRC does not report and LVS does, and two more pairs came too close (met2.2). Rows n1, p1 and n2 now start 1.58 um further right.
- A two-finger PMOS with a signal net on its outer pads had its joining bar 0.125 um under the vq rail (met1.2). Each outer pad of such a device now gets its own column, or a strap from its left neighbour.
- The recovery track, run on to hold_clear past the 4 um shift NMOS, crossed their gate contacts (met1.2). hold_clear now sits left of them, and hold runs from it to the vdd side on a PMOS-side track.
- On that track, hold's column from hold_n2 ran over the vq_low gate column of hold_p2 above it, a short. hold_p2's gate via moved 0.55 um left, over hold_n2's own vq_low gate.

The wire that this adds to the timed nets was read from Magic's capacitance extraction (`extract all`, `ext2spice cthresh 0`) of the control block alone, drawn on revisions 53af949 and a5012a9: recovery carries 17.0 fF of wire against 13.9 fF before, and hold 7.1 fF against 3.7 fF.

## Tap lifted by the comparator, and a short second hold-off

Codes 000 and 100 of the extracted channel (revision fcc73ff) put the fixed part of the dead time at 9.56 ns at tt, and 3.96 ns of it was spent on the ramp, as if about one capacitor unit more than the code's sat on it. Part of that was the off units' bottom plates, each about 11 fF of wire and switch drain in series with its unit, and the ramp's own wire and devices. The rest was the tap. With the hold, hold_b, ramp, tap and timeout nodes saved in the deadtime deck, the tap read 0.898 V 20 ns into the hold-off but 0.918 V when the ramp passed it at code 000 and 0.935 V at code 100. The input pair sits in triode with the mirror node near 0.2 V, and as the ramp side takes over, the rising channel potential releases the tap-side gate's charge, about 0.4 uA into the string's 50 kOhm. With the pair's gates driven from a buffered copy of the tap the dead time at tt fell by 0.83 ns. The pair is now half its area (2 um² each), which took 0.58 ns off code 000 and 0.46 ns off code 100 in the same deck, for a sigma of the offset near 5.5 mV.

The discharge switch was then cut from 16 to 8 um, which took another 0.19 ns. In the timer bench the second hold-off, which starts 1.5 ns after the first ends with the ramp near 1.5 V, then ran 0.59 ns short at slow_hot, because the ramp had not been pulled all the way down. At 12 um it runs 0.12 ns short (0.03 ns at 16 um), and in the channel the ramp is near 0.9 V when the discharge starts and the gap is longer. We kept 12 um. Narrowing the discharge device about its old centre first put its outer source strip 0.12 um from the metal1 column that joins the sources to the guard ring (met1.2); the device is now placed further right, clear of that column.

## Held photon waiting for the timer to clear

With the new quench bench the held photon still took 2.577 ns at slow_hot, and of its 1.536 ns response after rearm only a third was the sense and pull-up. The recovery latch may release only once timeout has cleared, and timeout cleared through busy, the output shifter, out, hold and the comparator, 0.36 ns after rearm had already fallen. A new NMOS now pulls hold low as soon as recovery sets, so timeout clears 0.35 to 0.76 ns before rearm ends at the five corners, and the wider release pair lets recovery_n rise 0.06 to 0.12 ns after rearm falls. The response was then set by the sense stage (about 1.4 ns at slow_hot, close to a photon at rest), so the legs and pull-up of its first inverter were doubled at the same ratio, and the detector's pull-up grew from 2 to 3.3 um, which shortened the pulse from 1.117 to 0.863 ns at slow_hot and from 0.713 to 0.550 ns at fast_cold. Replica widths up to four times the old one were tried first and moved the pulse at slow_hot by less than 0.1 ns, because the detector's rise, not the replica's discharge, set its end. These were tried on copies of the extracted netlist with the new sizes applied by hand and then drawn. On the drawn channel (revision a41e854) the held photon takes 2.283 ns at slow_hot with vex 1.5 V.

## Blanking PMOS left at its old size

When the sense legs were doubled, the blanking PMOS kept its 8 um. With the anode still at vq as rearm rises and five legs on, it could no longer hold the first stage high: detect stayed at 2.8 to 3.4 V in a check of the sense block alone, and the stage came back only once the reset had pulled the anode under the trip point, which is the release race of design review finding 25 with 0.25 ns to spare at fast_cold. The counting runs had shown no error. The review of the change found it, and the blanking PMOS is now 16 um in four fingers; in the same check detect stays under 3 mV.
