* quaspad hold-off timer
.subckt quaspad_timer hold timeout dt0 dt1 dt2 vdd vss

* Every PMOS is 0.18 um long or more, because a 0.15 um one leaks about
* 50 nA/um when off at ff and 85 C.

* hold inverter
* drives about 65 fF of switch gates within 0.2 ns
xhold_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32

* charging segment, two units of 35.3 um, about 34 kOhm
* The unit length centres the extracted dead time between its limits, about
* 0.9 ns per um at the geometric mean of slow_hot and fast_cold. The layout
* script draws the same length (charge_length).
* 200 Ohm on at tt and 250 Ohm at slow, under 1% of the segment
xcharge_switch charge_top hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=10 ad=2.9 as=3.48 pd=25.8 ps=30.96
xcharge1 charge_top charge_mid vss sky130_fd_pr__res_high_po_0p69 l=35.3
xcharge2 charge_mid ramp vss sky130_fd_pr__res_high_po_0p69 l=35.3

* tap string, six units over six, k = 1/2
* Unit of 16.6 kOhm at tt, 24 um2 each, so the segment matches to 0.33%. The
* string draws 9 uA, which keeps its 50 kOhm source low enough that the tap
* settles within 10 ns and moves little when the comparator switches.
* 0.5 kOhm on at tt, 0.25% of the string
xdivider_switch divider_top hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
xupper1 divider_top upper1 vss sky130_fd_pr__res_high_po_0p69 l=34
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po_0p69 l=34
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po_0p69 l=34
xupper4 upper3 upper4 vss sky130_fd_pr__res_high_po_0p69 l=34
xupper5 upper4 upper5 vss sky130_fd_pr__res_high_po_0p69 l=34
xupper6 upper5 tap vss sky130_fd_pr__res_high_po_0p69 l=34
xlower1 tap lower1 vss sky130_fd_pr__res_high_po_0p69 l=34
xlower2 lower1 lower2 vss sky130_fd_pr__res_high_po_0p69 l=34
xlower3 lower2 lower3 vss sky130_fd_pr__res_high_po_0p69 l=34
xlower4 lower3 lower4 vss sky130_fd_pr__res_high_po_0p69 l=34
xlower5 lower4 lower5 vss sky130_fd_pr__res_high_po_0p69 l=34
xlower6 lower5 vss vss sky130_fd_pr__res_high_po_0p69 l=34

* capacitor array, nine 10 um units of 206 fF
* Six units at code 0 and two at code -4 put the shortest code at a third of
* the untrimmed capacitance, which with the fixed part of the dead time centres
* both codes in their windows. The tenth drawn unit is a dummy tied to vss.
* c0 is the top plate, so the bottom plates carry the switches
xunit1 ramp bottom1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit2 ramp bottom2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit3 ramp bottom3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit4 ramp bottom4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit5 ramp bottom5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit6 ramp bottom6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit7 ramp bottom7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit8 ramp bottom8 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit9 ramp bottom9 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bottom-plate switches
* Every unit gets the same switch, the fixed two with the gate at vdd, so
* each unit sees the same series resistance.
* 250 Ohm on at slow, 60 ps with its unit
xbottom1 bottom1 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xbottom2 bottom2 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xbottom3 bottom3 dt2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xbottom4 bottom4 dt2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xbottom5 bottom5 dt2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xbottom6 bottom6 dt2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xbottom7 bottom7 dt1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xbottom8 bottom8 dt1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xbottom9 bottom9 dt0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32

* dt2 carries the weight -4, so its four units are on while dt2 is low
* minimum size, static
xdt2_n dt2_b dt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdt2_p dt2_b dt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* discharge switch
* A second hold-off 1.5 ns after the first runs 0.12 ns short at slow_hot
* (0.6 ns at w=8). No wider, because its drain loads the ramp at every code.
xdischarge ramp hold_b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=15.48 ps=20.64

* tail bias, on only during hold
* 135 kOhm, 7 uA at tt, settled well before the shortest trip
xbias_switch bias_top hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_res1 bias_top bias_mid1 vss sky130_fd_pr__res_high_po_0p35 l=33
xbias_res2 bias_mid1 bias_mid2 vss sky130_fd_pr__res_high_po_0p35 l=33
xbias_res3 bias_mid2 bias_mid3 vss sky130_fd_pr__res_high_po_0p35 l=33
xbias_res4 bias_mid3 bias vss sky130_fd_pr__res_high_po_0p35 l=33
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeps the tail off between hold-offs
xbias_off bias hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator tail, five units of the bias diode
* 32 to 35 uA at tt over the hold-off, 19 uA at slow until the ramp nears the
* tap and 24 uA at the trip
xtail1 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 2 um2 each for an offset near 5.5 mV sigma, 0.3 ns of hold-off. A larger
* gate loads the ramp, and its channel charge, released as the ramp nears the
* tap, lifts the tap through the string's 50 kOhm and delays the trip.
* Low-threshold devices, because with the tap at 0.81 V (slow) a standard
* pair leaves the tail in triode at 15 uA.
xpair_tap mirror tap tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xpair_ramp trip_n ramp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32

* mirror load
* small gates keep the mirror pole well under the comparator delay
xload_mirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out trip_n mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* holds the output high while the tail is off
xprecharge trip_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
* minimum size, threshold near vdd/2
xsharpen_n trip trip_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsharpen_p trip trip_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gated by hold, so timeout falls two gates after hold
* drives one gate and its wire, about 8 fF, in 50 ps
xgate_n1 gate_n trip gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgate_n2 gate_mid hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgate_p1 gate_n trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgate_p2 gate_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrive_n timeout gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrive_p timeout gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends quaspad_timer
