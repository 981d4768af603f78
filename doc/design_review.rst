Design review
=============

The channel plan was reviewed before any circuit was designed, by reading it
against the specification and by hand calculation. Each finding below gives the
failing case, the fix taken and the bench, row or run that covers it. Findings
marked *open* are covered by parts that are not built yet, and each of those
parts stands in ``signoff/pending``. No limit was eased for any of them.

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
     - dead_time row at every corner; *open*: ``make crossings``.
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
     - Rearm ends about 0.3 ns after detect falls, or at 1.5 ns. Busy is
       blocked during recovery and set as a level when it ends.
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
     - powerup bench records the avalanche current with vq off; *open*: the
       datasheet's sequencing rule.
   * - 9
     - With out as the counter's only clock the trims can't shift while the bias
       is off, and a dark frame reads the old count.
     - serious
     - Readout clock for trims, clear and readout, and both clocks constrained.
     - *open*: logic bench and flow slack rows.
   * - 10
     - At ff, 85 C, vdd 1.62 V and vq 3.0 V a fixed rearm pulse leaves the anode
       at 17% of vex after 5 ns.
     - serious
     - Rearm ends on the anode's return, reset sized at that crossing.
     - recharge row at every corner; *open*: ``make crossings``.
   * - 11
     - The reset's turn-off charge kicks the anode by about 46 mV at vex 1.5 V.
     - minor
     - 30 mV budget, rearm driven from vq.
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
     - *open*: ``make crossings``.
   * - 14
     - The 200-arrival run with a 10 ps maximum step takes about 30 minutes a
       corner.
     - minor
     - Default maximum step, only measured nodes saved, corners in parallel.
     - *open*: model bench and CI wall time.
   * - 15
     - The readout domain drops the count enable as out rises, so the 12
       counter flip-flops see it at different times and a count of 2047 reads
       as 4095 or 0.
     - serious
     - The enable is captured in one flip-flop on out's rising edge and the
       counter steps on out's falling edge only when it is set. The count is
       sampled or cleared only after the longest dead time since disabling.
     - *open*: logic bench (a disable that lands on an out edge).
