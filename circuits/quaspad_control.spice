* quaspad_control: busy and recovery latches with power-on clear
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
xclear_p power_clear supply_ok vq vq sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ static
xclear_n power_clear supply_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ static

* busy latch, clear dominant
* quench_n is the latch node, so detect reaches the pull-up gate in one stage
* and the release comes straight from recovery_n. The set also waits for
* clear_n, so it can't return while rearm is high.
* quench_n = not((detect or busy) and recovery_n and clear_n)
xbusy_n1 quench_n detect busy_a vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ set in 0.16 ns into 35 fF, tt
xbusy_n2 quench_n busy busy_a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ hold only
xbusy_n3 busy_a recovery_n busy_b vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ wide so the stack stays fast
xbusy_n4 busy_b clear_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13 $ same
xbusy_p1 busy_c detect vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ rest hold only
xbusy_p2 quench_n busy busy_c vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ rest hold only
xbusy_p3 quench_n recovery_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ release edge into 35 fF
xbusy_p4 quench_n clear_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4 $ holds quench_n high through rearm
xbusy_inv_p busy quench_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4 $ shifter input and feedback
xbusy_inv_n busy quench_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.38 as=0.38 pd=2.5 ps=2.5 $ same
cbusy busy vss 2f $ estimated wire load

* set blocked until rearm has fallen
* clear_n = not(rearm or power_clear)
xclear_n_p1 clear_a rearm vq vq sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7 $ sets the retrigger delay
xclear_n_p2 clear_n power_clear clear_a vq sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7 $ same
xclear_n_n1 clear_n rearm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
xclear_n_n2 clear_n power_clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum

* recovery latch
* Set by timeout only while busy is high, and held while detect is high and
* the long recovery timer has not run out. timeout reaches only NMOS gates because it swings
* to vdd, so a long keeper holds recovery_n high through the hold-off.
xrecovery_set1 recovery_n timeout recovery_a vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ gate at vdd 1.62 V
xrecovery_set2 recovery_a busy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ same stack
xrecovery_hold1 recovery_n recovery recovery_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ latch hold only
xrecovery_hold2 recovery_b detect recovery_c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ same
xrecovery_hold3 recovery_c limit_n recovery_d vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ same
xrecovery_hold4 recovery_d supply_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ same
xrecovery_end_p1 recovery_e detect vq vq sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ ends on detect low in one stage
xrecovery_end_p2 recovery_n busy recovery_e vq sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ no fight with the set
xrecovery_limit_p recovery_n limit_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13 $ ends on the long timer; a held photon waits on this edge
xrecovery_ok_p recovery_n supply_ok vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ power-on clear
xrecovery_keep recovery_n recovery vq vq sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, loses to the set stack
xrecovery_inv_p recovery recovery_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ light, off the timed paths
xrecovery_inv_n recovery recovery_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ same

* recovery timers
* Two starved pull-downs on gate capacitors, both timed from the rise of
* recovery. The short one ends rearm once the reset has had time to bring the
* anode back at the weakest corner. The long one ends recovery if detect is
* still high then, which happens only when a photon is held by the reset, so
* busy sets on it as a level. A normal cycle ends recovery on detect low, at
* least 0.3 ns before the long one runs out (ff, -20 C, vq 3.6 V is closest).
xstop_p stop_slow recovery vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ fast restore after recovery
xstop_n stop_slow recovery vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ rearm width about 1.1 ns, tt
xstop_c vss stop_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ about 12 fF of gate
xstop_inv_p rearm_stop stop_slow vq vq sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ squares the ramp
xstop_inv_n rearm_stop stop_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ same

xlimit_p limit_slow recovery vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ fast restore after recovery
xlimit_n limit_slow recovery vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ recovery ends by 1.8 ns after rearm rises, tt
xlimit_c vss limit_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ about 12 fF of gate
xlimit_inv1_p limit limit_slow vq vq sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ squares the ramp
xlimit_inv1_n limit limit_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ same
xlimit_inv2_p limit_n limit vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4 $ drives the latch
xlimit_inv2_n limit_n limit vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ turns on the wide release PMOS

* quench_n confirmed high
* The weak NMOS puts the trip point high, so the pull-up is off before rearm
* starts.
xseen_p quench_seen_n quench_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ high trip point
xseen_n quench_seen_n quench_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ same

* rearm driver
* rearm = recovery and quench_n confirmed high and not rearm_stop
xrearm_p1 rearm_a quench_seen_n vq vq sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13 $ reset gate and wire, about 25 fF, three in series
xrearm_p2 rearm_b recovery_n rearm_a vq sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13 $ same
xrearm_p3 rearm rearm_stop rearm_b vq sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13 $ same
xrearm_n1 rearm quench_seen_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ off edge not timed
xrearm_n2 rearm recovery_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ ends rearm on recovery_n
xrearm_n3 rearm rearm_stop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ ends rearm on the short timer

* hold gate, vdd side
* hold = out and not vq_low
xout_inv_p out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load on out
xout_inv_n out_n out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xhold_p1 hold_a out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.04 ps=4.04 $ 10 fF timer input
xhold_p2 hold vq_low hold_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.04 ps=4.04 $ same
xhold_n1 hold out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xhold_n2 hold vq_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends
