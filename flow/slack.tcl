# Worst setup and hold slack of the routed quaspad_counter at one Liberty
# corner, read alone, with the flow's extracted parasitics and its SDC (which
# carries the 5% derate). Run by flow/run.sh with FINAL and CORNER set.
set final $::env(FINAL)
set corner $::env(CORNER)
set libraries [dict create \
  slow sky130_fd_sc_hd__ss_100C_1v60.lib \
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib]
if { ![dict exists $libraries $corner] } {
  puts "unknown corner $corner"
  exit 1
}
foreach file [list 6_final.odb 6_final.sdc 6_final.spef] {
  if { ![file exists $final/$file] } {
    puts "missing $final/$file"
    exit 1
  }
}
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/[dict get $libraries $corner]
read_db $final/6_final.odb
read_sdc $final/6_final.sdc
read_spef $final/6_final.spef

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "corner $corner"
# worst_slack_cmd answers in seconds
puts "setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
