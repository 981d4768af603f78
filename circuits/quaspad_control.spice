* quaspad_control: busy and recovery latches, rearm pulse and power-on clear
.subckt quaspad_control detect timeout out quench_n busy hold rearm vq vdd vss

* vdd-absent detector, vq side
* The pull-up's gate sits at vdd, so it is fully on only while vdd is missing
* and carries well under 0.5 uA once vdd is up.
xabsent_p vdd_missing vdd vq vq sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ longest bin, sets rest current
xabsent_n vdd_missing vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ trips near vdd 1.1 V, tt

* vq-good detector, vdd side
* vq_sense is pulled up while vq is under about 1 V and then held by the
* keeper until the long NMOS pair wins, so it draws no current once vq is good.
xgood_pv vq_sense vq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, static
xgood_pk vq_sense vq_good vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ vq trip 1.9 to 2.5 V over corners
xgood_n1 vq_sense vq vq_drop vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak against the keeper
xgood_n2 vq_drop vq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ same
xgood_inv1_p vq_good vq_sense vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.04 ps=4.04 $ raised trip point
xgood_inv1_n vq_good vq_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xgood_inv2_p vq_low vq_good vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xgood_inv2_n vq_low vq_good vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static

* power-on clear, vq side
* vq_low swings only to vdd, so it drives no PMOS here. The long pull-up
* loses to its NMOS while vq ramps under a good vdd.
xok_p supply_ok vdd_missing vq vq sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ ratioed against xok_n2
xok_n1 supply_ok vdd_missing vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, static
xok_n2 supply_ok vq_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ wins with its gate at vdd 1.62 V

* busy latch, clear dominant
* quench_n is the latch node, so detect reaches the pull-up gate in one stage
* and the release comes straight from recovery_n. While recovery is high the
* set is blocked, and when it falls a detect still high sets busy as a level.
* quench_n = not((detect or busy) and recovery_n and supply_ok)
xbusy_n1 quench_n detect busy_a vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets quench_n against the pull-up gate and about 22 fF of drawn wire
xbusy_n2 quench_n busy busy_a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold only
xbusy_n3 busy_a recovery_n busy_b vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide so the stack stays fast
xbusy_n4 busy_b supply_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same
xbusy_p1 busy_c detect vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rest hold only
xbusy_p2 quench_n busy busy_c vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rest hold only
xbusy_p3 quench_n recovery_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ release edge into 35 fF
xbusy_p4 quench_n supply_ok vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-on clear only
xbusy_inv_p busy quench_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ shifter input and feedback
xbusy_inv_n busy quench_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ same

* timeout into the vq domain
* timeout swings only to vdd, so a cross-coupled shifter gives the recovery
* latch a full-swing input and both of its nodes are driven at all times.
* shift_b follows timeout and falls in one stage, so it ends recovery, while
* the buffered timeout_q rises in two and sets it.
xtimeout_inv_p timeout_n timeout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load on timeout
xtimeout_inv_n timeout_n timeout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xshift_n1 shift_a timeout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three times its PMOS with the gate at vdd 1.62 V, ss 85 C
xshift_n2 shift_b timeout_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xshift_p1 shift_a shift_b vq vq sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ cross pair
xshift_p2 shift_b shift_a vq vq sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same
xtimeout_q_p timeout_q shift_a vq vq sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ recovery set input, fast rise
xtimeout_q_n timeout_q shift_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same

* recovery latch
* Set by timeout while busy is high. Held while supply_ok is high until the
* rearm pulse is done, and also while timeout is still high, so busy can't set
* again before the timer has been cleared.
* recovery_n = not(timeout_q and busy or recovery and supply_ok and (done_n or timeout_q))
* The pull-up is written as not timeout_q and (not recovery or not supply_ok or
* not done_n), or not busy and (not recovery or not supply_ok), so the release
* goes through two PMOS in series. shift_b stands for timeout_q wherever its
* fall is timed.
xrecovery_set1 recovery_n timeout_q recovery_a vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ starts the release, into about 25 fF
xrecovery_set2 recovery_a busy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same stack
xrecovery_hold1 recovery_n recovery recovery_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch hold only
xrecovery_hold2 recovery_b supply_ok recovery_c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xrecovery_hold3 recovery_c done_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xrecovery_hold4 recovery_c shift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xrecovery_end1 recovery_d shift_b vq vq sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ release edge into about 25 fF of wire and the busy and arm gates
xrecovery_end2 recovery_n done_n recovery_d vq sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same, on the release path from done_n
xrecovery_up1 recovery_n recovery recovery_d vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle hold only
xrecovery_up2 recovery_n supply_ok recovery_d vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-on clear
xrecovery_up3 recovery_e busy vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ completes the gate, static only
xrecovery_up4 recovery_n recovery recovery_e vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xrecovery_up5 recovery_n supply_ok recovery_e vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xrecovery_inv_p recovery recovery_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the timer's clearing
xrecovery_inv_n recovery recovery_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ recovery's fall is the release edge

* quench_n confirmed high
* The weak NMOS puts the trip point high, so the pull-up is off before rearm
* starts.
xseen_p quench_seen_n quench_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high trip point
xseen_n quench_seen_n quench_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same

* arm = recovery and quench_n confirmed high
xarm_p1 arm_a recovery_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starts rearm, about 10 fF
xarm_p2 arm quench_seen_n arm_a vq sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xarm_n1 arm recovery_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum
xarm_n2 arm quench_seen_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum
xarm_inv_p arm_n arm vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector enable
xarm_inv_n arm_n arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

* reset replica
* A 1/20 copy of the reset, driven by rearm itself, discharges a gate
* capacitor precharged to vq, so the pulse follows the reset's own edge and
* strength over process, supply and temperature.
xreplica_pre replica recovery vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge between pulses
xreplica replica rearm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ reset width over 20
xreplica_cap vss replica vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 23 fF; on the drawn channel the detector and driver set most of the pulse

* replica level detector
* The NMOS that reads the replica has a diode-connected NMOS under its source,
* so the detector trips when the replica falls through about 2.2 V whatever vq
* is. A higher vq then gives a
* longer swing, which offsets the stronger reset at the fast corners. The
* pull-up is on only while armed, and done sits near 1 V until the trip, so
* only the inverter below reads it. Its output turns on a second pull-up,
* which makes the trip regenerative.
xdetect_p done arm_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ ratioed against the pair below, sets the pulse width
xdetect_boost done done_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ positive feedback
xdetect_n done replica detect_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ wide, so the trip stays near two thresholds
xdetect_diode detect_mid detect_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ half the width, which lifts the trip to about 2.25 V
xdetect_idle done arm_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds done low between pulses
xdone_inv_p done_n done vq vq sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ trip near vq/2, well above done's low level
xdone_inv_n done_n done vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the NAND, the detector boost and the recovery release, about 28 fF of drawn wire

* rearm driver
* rearm = arm and done_n
xrearm_nand_n1 rearm_n done_n rearm_a vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rearm rise, driver gates about 30 fF
xrearm_nand_n2 rearm_a arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xrearm_nand_p1 rearm_n done_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 $ the timed end of the pulse
xrearm_nand_p2 rearm_n arm vq vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off the timed end
xrearm_p rearm rearm_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 $ reset, replica and blanking gates and wire, about 50 fF
xrearm_n rearm rearm_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 $ fall edge, the timed end of the pulse

* hold gate, vdd side
* hold = out and not vq_low, and forced low while recovery is high
xout_inv_p out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load on out
xout_inv_n out_n out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xhold_p1 hold_a out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.04 ps=4.04 $ 10 fF timer input
xhold_p2 hold vq_low hold_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.04 ps=4.04 $ same
xhold_n1 hold out_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ clears the timer while rearm runs, about 16 fF of drawn wire and the timer's hold gates
xhold_n2 hold vq_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* early timer clear
* Recovery pulls hold low at once, ahead of busy, the shifter and out, so
* timeout and shift_b have cleared before the rearm pulse ends and the recovery
* latch releases on done_n alone. It overrides the hold pull-ups until out
* falls, 0.7 to 1.4 ns later, which costs 150 to 270 fC from vdd a count.
xhold_clear hold recovery vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats the two 1.68 um hold pull-ups in series
.ends
