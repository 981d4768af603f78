Design review
=============

The channel plan was reviewed before any circuit was designed, by reading it
against the specification and by hand calculation. The change of finding 16
was reviewed again once it was built, this time with simulations of the
schematic at the corners and at hot, low-supply crossings; findings 17 to 20
come from that review. Each finding below gives the
failing case, the fix taken and the bench, row or run that covers it. Findings
that stay open are listed in ``signoff/pending`` with their reasons. No limit
was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A g5v0d10v5 PMOS from the anode to ground is off below about 1 V, so the
       anode floats at rest and never sees a load at vex 1.5 V.
     - serious
     - Long g5v0d10v5 NMOS with its gate at vdd, in triode at rest and
       saturating at a few uA during the avalanche.
     - quench, recharge and function rows; load current in the ``block_anode``
       bench.
   * - 2
     - A standard thick NMOS input trips at 0.9 to 1.05 V slow and cold, above
       the 1.0 V plateau of a passively quenched anode at vex 1.5 V.
     - serious
     - Native 5 V NMOS pull-down in the first sense inverter.
     - ``threshold_window`` row at every corner, ``threshold_sigma`` row,
       function row at vex 1.5 V.
   * - 3
     - With a 34.5 ns hold-off the dead time leaves the 28 to 52 ns window at
       the R·C crossings (27.6 ns and 52.8 ns).
     - serious
     - Typical hold-off of 36.3 ± 0.4 ns, fixed part of 1.8 to 3.0 ns, MIM units
       of 10 um or more.
     - dead_time row at every corner; ``make crossings`` (doc/crossings.md),
       31.1 to 47.0 ns at the six crossings.
   * - 4
     - A 5 uA comparator tail adds 2.4 to 2.9 ns on the ramp, and a tap trim
       takes the NMOS pair below its input range at vdd 1.62 V.
     - serious
     - Tail of 20 uA or more during hold only, tap ratio of 0.5 or more, dt trim
       on capacitor units.
     - deadtime and deadtime_short benches at every corner, function_trims row.
   * - 5
     - A photon 0.2 ns into rearm is held by the reset at 480 to 540 uA, and a
       fixed rearm pulse stretches the quench to 3.2 to 4.9 ns.
     - serious
     - Rearm ends on a short timer (about 1.1 ns) with a reset near 310 Ohm,
       so a held avalanche sits below the trip point. Busy is blocked during
       recovery, which ends on detect low, and set as a level when it ends.
       See finding 16 for why this differs from the first plan.
     - second photon of the quench bench, counting pattern.
   * - 6
     - At release detect is still high, so busy can set again during rearm and
       the pull-up and reset draw about 1.6 mA in series.
     - serious
     - Clear-dominant busy latch, set blocked for the whole recovery, rearm only
       after quench_n is confirmed high.
     - counting bench (one out edge for each avalanche, peak vq current
       printed) and the deadtime bench.
   * - 7
     - At power-up the native pull-down and an inverting shifter can drive out
       and hold high, and the vq latch can wake set.
     - serious
     - Cross-domain signals idle at 0 V, non-inverting shifter, both latches held
       clear until both supplies are good, out and hold gated by vq-good.
     - startup row (powerup bench, both supply orders).
   * - 8
     - With vq at 0 V and the SPAD biased the anode clamps at the pull-up's
       drain diode and the avalanche never quenches.
     - documented limit
     - None on chip. The SPAD bias is applied after vq and removed before it.
     - powerup bench records the avalanche current with vq off (381 uA at tt,
       vex 3.0 V, ``signoff sim`` on revision f168a78); doc/datasheet.md,
       Special cases, Supply sequencing.
   * - 9
     - With out as the counter's only clock the trims can't shift while the bias
       is off, and a dark frame reads the old count.
     - serious
     - Readout clock for trims, clear and readout, and both clocks constrained.
     - logic bench (a dark frame, and a trim load with out idle along a
       two-pixel chain): 0 failures; flow slack rows with both clocks, 0.914 ns
       at slow and 0.297 ns at fast (.ci/run on revision 9accf33).
   * - 10
     - At ff, 85 C, vdd 1.62 V and vq 3.0 V a fixed rearm pulse leaves the anode
       at 17% of vex after 5 ns.
     - serious
     - Rearm ends on the anode's return, reset sized at that crossing.
     - recharge row at every corner; ``make crossings`` (doc/crossings.md),
       at most 0.50% at the six crossings.
   * - 11
     - The reset's turn-off charge kicks the anode by about 46 mV at vex 1.5 V.
     - minor
     - 30 mV budget, rearm driven from vq. The 310 Ohm reset of finding 16
       kicks the anode by about 27 mV, inside the budget.
     - recharge row at vex 1.5 V.
   * - 12
     - The anode carries 55 to 65 fF of our own, so the passive quench alone
       takes 2.37 ns at vex 3.0 V.
     - minor
     - 65 fF budget, pull-up closing within 1.2 ns of onset.
     - quench row.
   * - 13
     - vdd 1.62 V with vq 3.6 V was never run.
     - minor
     - Added to the crossings run.
     - ``make crossings`` (doc/crossings.md, vdd_low_vq_high).
   * - 14
     - The 200-arrival run with a 10 ps maximum step takes about 30 minutes a
       corner.
     - minor
     - Default maximum step, only measured nodes saved, corners in parallel.
     - model bench at five corners, 137 to 163 s a corner with two ngspice
       runs at once; CI's whole run 1660 s (.ci/run on revision 9accf33).
   * - 15
     - The readout domain drops the count enable as out rises, so the 12
       counter flip-flops see it at different times and a count of 2047 reads
       as 4095 or 0.
     - serious
     - The enable is captured in one flip-flop on out's rising edge and the
       counter steps on out's falling edge only when it is set. The count is
       sampled or cleared only after the longest dead time since disabling.
     - logic bench (a disable on out's rising edge, 1 ps either side, and
       inside the busy time): 0 failures; the enable_on_falling_edge fault
       gives 610. The counting bench counts through d_cosim, 0 errors at
       every corner (.ci/run on revision 9accf33).
   * - 16
     - Found in simulation of the first cut. The ratioed sense stage releases
       detect about 0.7 ns after the anode falls through the trip point, so a
       1.5 ns limit counted from rearm ended every recovery while detect was
       still high, and busy's set returned 0 to 0.1 ns before detect fell. A
       little more delay in the sense would give a phantom count.
     - serious
     - The reset is 7 um wide (310 Ohm), so a held avalanche sits at 0.2 V or
       less at the three corners (0.26 V at 85 C with vq 3.0 V), below the
       trip point, and the anode reaches the trip point 0.45
       ns after rearm rises. The sense releases faster. Both control timers run
       from recovery: the short one ends rearm, and the long one ends recovery
       only when detect is still high. A normal cycle ends recovery on detect
       low. Detect falls 0.32 ns before the long timer at ff, -20 C and vq
       3.6 V, the closest case the second review found, and 0.74 ns before it
       at tt.
     - deadtime, counting and powerup benches at every corner; held photons of
       the quench bench (2.21 ns at slow). The timer margin itself was
       measured by probing the deadtime runs and has no row.
   * - 17
     - A photon held during rearm at 85 C with vq 3.0 V and vex 3.0 V takes
       2.63 ns to quench at ff with vdd 1.62 V (a crossing of the
       specification), 2.97 ns at tt and 3.37 ns at ss. The held anode sits at
       0.23 to 0.26 V and detect does not fall before rearm ends, so recovery
       waits for the long timer, whose starved transistor slows 2.5 times from
       ff cold to ss hot.
     - serious
     - In the first cut, none that held. A wider release path from the long timer gained 0.12 ns. A poly
       RC timer cut the hot cases to 1.8 to 2.3 ns but left only 0.11 ns
       between detect falling and the timer at tt, so it was not kept. The fix
       planned is a rearm input to the sense stage that holds it released
       during rearm, so busy can be judged right after rearm with no stale
       detect and no long timer.
     - The figures above are from ``signoff sim`` of the quench bench at
       those conditions. Closed by the rearm change of
       findings 21 to 26: 2.18 ns at slow_hot, 2.08 ns at tt, 85 C, vq 3.0 V.
   * - 18
     - The quench bench placed its held photon only 0.2 ns into rearm. A photon
       0.1 ns in is held longer (2.21 against 2.14 ns at the slow corner).
     - minor
     - The quench bench adds a second held photon, 0.1 ns into the second
       rearm.
     - quench row.
   * - 19
     - At ss and 85 C the reset's turn-off kick leaves the anode 32.6 mV below
       rest, over the 30 mV budget of finding 11. The recharge row still passes
       (2.18% against 5%).
     - minor
     - A charge dummy in the sense block takes up the reset's turn-off charge.
       The dip that remains after rearm falls is listed as ``kick_dip``.
     - recharge row at every corner; kick_dip_mv of the recharge bench at the
       crossings (doc/crossings.md).
   * - 20
     - At ss and 85 C the dead time is 51.7 ns at vex 1.5 V, 0.3 ns inside the
       52 ns limit.
     - minor
     - The hold-off is centred again on the extracted channel (finding 23),
       which reads 50.55 ns at slow_hot.
     - dead_time row at every corner; ``make crossings`` (doc/crossings.md).
   * - 21
     - Held photons timed from rearm rising never land in rearm at vex 1.5 V, and with vq equal to vex breakdown is no reference.
     - serious
     - The quench and counting benches time held photons from the anode falling through V_EX − RD·I_L during rearm, at 0, 0.2 and 0.5 ns after it. A photon that no longer carries 100 uA when rearm falls leaves t_quench_ns unprinted, so the row fails.
     - quench row at five corners, both vex; function row.
   * - 22
     - The three old corners missed the worst quench and dead time.
     - serious
     - slow_hot and fast_cold added to the locked corners.
     - every row at five corners.
   * - 23
     - The dead time's spread fills the window.
     - serious
     - The timer's charging units (29.7 um) centre the extracted dead time at 38.35 ns, the geometric mean of 29.10 ns at fast_cold and 50.55 ns at slow_hot. 30 mismatch samples give 28.62 to 50.81 ns.
     - dead_time row at five corners in both configurations; doc/crossings.md.
   * - 24
     - A latch node held by a keeper alone overshoots its rail.
     - minor
     - The rewritten busy and recovery latches are fully static, and no node rests on a keeper.
     - function and startup rows at five corners.
   * - 25
     - Blanking only detect leaves the first stage tripped, so every hold-off gives a count with no photon.
     - serious
     - A PMOS from vq holds the first inverter's output high during rearm against all five legs.
     - function row with a quiet stretch after each rearm, five corners; function_mismatch row (30 samples at tt).
   * - 26
     - Nothing bounds the rearm pulse with a photon held.
     - serious
     - Rearm is timed by a 1/20 replica of the 14 um reset discharging a gate capacitor from vq, 0.709 to 0.943 ns over the corners.
     - quench, recharge and function rows; quench and counting benches at three hot, low-supply crossings.
   * - 27
     - Wire estimates inside the blocks would fail LVS.
     - serious
     - The circuit files lost their estimates and the drawn channel matches them; the channel rows run on its extraction. The netlist column of a models configuration can only read "configured", which is listed as a tool item.
     - LVS in signoff/quaspad_channel.toml; the README names each figure's netlist (finding 32).
   * - 28
     - The MIM area budget was wrong.
     - minor
     - The drawn channel is 11742 um2, the timer 94.6 by 56.6 um, because of the bottom-plate spacing rules.
     - area figure of the analog configuration; listed as ``area``.
   * - 29
     - The shortest trim keeps three fixed units.
     - minor (stretch row)
     - None required.
     - dead_time_short row (stretch) at five corners.

The rearm change of findings 21 to 26 was given to one reviewer who had no part in it, with the plan and the changed netlists. It found no serious fault and five minor ones. The channel benches did not start the latches clear, and one mismatch sample at slow_hot started on the busy latch's balance point; bench/supplies.sp now starts quench_n and recovery_n at vq with an .ic, which also removed the trim-order miss at tt. The release margin and the rearm width were printed but gated nothing; they are now the rows release_margin (at least 200 mV) and rearm_width (0.5 to 1.0 ns) at five corners. The stale comments in the sense circuit were corrected. The late held photon landed only 41 ps before rearm ended at fast_cold with vq 3.0 V and vex 1.5 V; on the extracted channel it has 0.08 ns at fast_cold, and the pulse could not be lengthened there without lengthening it further at slow_hot, where it already misses its row, so this finding stayed open as ``late_photon_spare`` until the quench bench placed its photons on the measured window (finding 30). The stale figures of the plan are not in this project's files. The reviewer's checks that found the change sound were the quench, counting, power-up, recharge and dead-time runs at five corners, with 30 samples of the dead time at each, all on the schematic.

Review of the drawn channel
---------------------------

The drawn channel was reviewed again from a clean-clone CI run, by reading the sense, control, reset and
timer netlists and the quench bench, and by sweeping a held photon's arrival through the rearm pulse. One
fresh reviewer then read the revised plan, with the array section, against the specification. Findings 34
and 35 belong to the array tile, which is not built yet; they are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The quench bench held its photons 0, 0.2 and 0.5 ns after the anode crossing. At fast_cold the
       0.5 ns photon had 0.081 ns to spare, so the bench itself forbade the short pulse that slow_hot
       needs, where the held photon took 2.577 ns with a 1.117 ns pulse.
     - serious
     - An idle rearm early in the run measures the window W from the crossing to the end of rearm, and
       held photons land at 0, W/2 and 0.9·W, with one more 50 ps after a later rearm. The new bench
       still gave 2.577 ns at slow_hot on the old circuits. A 3.3 um detector pull-up now sets a
       pulse of 0.550 ns at fast_cold to 0.863 ns at slow_hot, and the held photon takes at most
       2.283 ns (slow_hot, vex 1.5 V).
     - quench_time and rearm_width rows at five corners; ``make crossings`` (doc/crossings.md).
   * - 31
     - A quarter of the dead time did not scale with the capacitor, so the shortest code read 28.96 ns at
       slow_hot against 26 ns.
     - serious (stretch row)
     - The fixed part F was measured piece by piece (datasheet, Dead time) and cut by a halved input
       pair and a smaller discharge switch. Six units at code 000 with two fixed give a third at code
       100, and the charging units of 35.3 um centre both codes.
     - dead_time and dead_time_short rows at five corners; 30-sample runs in doc/crossings.md.
   * - 32
     - The netlist column of a models configuration reads "configured".
     - minor
     - The README names the netlist behind every figure, and the run's netlists folder holds Magic's
       extraction of the channel.
     - reading build/signoff/quaspad/netlists after the CI run.
   * - 33
     - The held photon waited for the timer to clear, not for the pulse: at slow_hot shift_b fell 0.36 ns
       after rearm and recovery_n rose 0.95 ns after it.
     - serious
     - Recovery pulls hold low through a new NMOS the moment it sets, so timeout clears 0.35 to
       0.76 ns before the pulse ends at the five corners, and the recovery release PMOS are wider, so
       recovery_n rises 0.06 to 0.12 ns after rearm falls. The sense legs were doubled for the
       response that remains (doc/design_failures.md, held photon waiting for the timer).
     - quench bench's timeout_lead and recovery delays at five corners; quench_time row.
   * - 34
     - Array benches with ideal rails would miss supply and cathode coupling.
     - serious
     - Not built yet; belongs to the array tile.
     - ``array`` in ``signoff/pending``.
   * - 35
     - A 70 um pitch does not close on today's blocks.
     - minor
     - Not built yet; the pitch target is 80 by 80 um.
     - ``area`` in ``signoff/pending``.

The change for findings 30, 31 and 33 (the early timer clear, the wider recovery release, the shorter rearm
pulse, the doubled sense legs and the timer's new unit split) was given to one reviewer who had no part in
it, with the plan and the changed netlists. It simulated the extracted channel of the earlier drawing with
the new sizes applied by hand, at the five corners and the six crossings at both vex, with six mismatch
seeds at tt and fast_cold, and the sense block alone. It found one serious fault and four minor ones.

.. list-table::
   :header-rows: 1
   :widths: 30 9 30 31

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The blanking PMOS kept its 8 um while the legs doubled. With the anode still at vq when rearm
       rises, it no longer held the first stage up: detect stayed at 2.8 to 3.4 V with five legs on
       (slow_hot to fast_cold), so the stage was released by the anode falling under the trip point
       again, the mechanism of finding 25, with 0.25 ns to spare at fast_cold and th code 10.
     - serious
     - The blanking PMOS doubled to 16 um in four fingers. In the same check detect then stays under
       3 mV at slow_hot and fast_cold with four and five legs on, and the held photon is about 0.03 ns
       slower.
     - function row with its quiet stretches at five corners, function_mismatch, function_trims.
   * - The rearm pulse is 0.863 ns at slow_hot and ss_low_rc, against the 0.85 ns that the plan asked for
       with the old response.
     - minor
     - None. With the recovery released on done_n the held photon is 2.24 ns at slow_hot, under the
       plan's 2.3 ns, and a stronger detector pull-up would take the start margin at fast_cold (0.16 V)
       and the pulse floor (0.55 ns) with it.
     - rearm_width and quench_time rows at five corners; doc/crossings.md.
   * - recovery itself falls 0.24 to 0.27 ns after rearm at slow_hot, slow and the vdd 1.62 V, vq 3.6 V
       crossing, over the plan's 0.2 ns. The busy set is gated by recovery_n, which rises 0.10 to 0.18 ns
       after rearm.
     - minor
     - None. The quench bench prints both nodes, and the README and datasheet give both.
     - quench bench figures recovery_delay and recovery_n_delay.
   * - The comment on the hold override said it fights the hold pull-ups for a few hundred ps. Out falls
       0.7 to 1.4 ns after recovery rises, with 246 to 508 uA at the peak and 150 to 270 fC from vdd a
       count.
     - minor
     - Comment corrected. The charge is about 0.27 uA at 1 Mcount/s.
     - supply_current row.
   * - The doubled legs raise the sense's share of the anode capacitance near the trip point from 63 to
       107 fF at tt, past the plan's 65 fF budget for everything on the anode.
     - minor
     - None in the circuit. The quench at rest got faster (1.23 against 1.30 ns at tt), because the
       stage switches harder; the budget was a means to the quench row, which is met.
     - quench_time row at five corners.

It found sound: every held photon kept its avalanche past the end of rearm and the photon 50 ps after rearm
gave one avalanche and one out edge at every corner and crossing; timeout cleared 0.12 ns or more before
rearm ended everywhere (0.122 ns at vdd 1.62 V with vq 3.6 V and -20 C, the closest); hold settled at 0.07
to 0.39 V during the override and the ramp was discharged before every new hold-off; busy never set while
timeout was high; power-up in either order cleared both latches at slow and fast_cold; and six mismatch
seeds at tt gave a pulse of 0.672 to 0.679 ns. It did not run the counting bench with its counter, the
trims, recharge or power benches, or any drawn layout; those come from the sign-off run.
