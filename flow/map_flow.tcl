# Calibration map through the stock flow

source [file join [file dirname [info script]] run_flow.tcl]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
  fail "SIGNOFF_DIR is not set"
}
# The map routed by make map, through the stock flow to the merged GDS
set flow [routed_map]
set results [results_dir $flow]
set logs [file join $flow logs ihp-sg13g2 vernier_map base]
set work $env(SIGNOFF_DIR)

# Time the routed block at each corner alone, on the flow's extraction
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set liberty [dict create \
  slow [file join $platform sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $platform sg13g2_stdcell_fast_1p32V_m40C.lib]]
dict for {corner file} $liberty {
  puts "timing the routed block at the $corner corner"
  set text [run_openroad [file normalize flow/map_timing.tcl] [file join $work timing_$corner.log] \
    [list MAP_LIBERTY $file MAP_RESULTS $results MAP_SDC [file normalize flow/constraint.sdc]]]
  set setup [read_number $text map_setup_slack_ns timing_$corner.log]
  set hold [read_number $text map_hold_slack_ns timing_$corner.log]
  puts "note: $corner corner, setup slack $setup ns, hold slack $hold ns"
  dict set slack $corner [expr {min($setup, $hold)}]
}

# Count the router's violations left after the last iteration
set handle [open [file join $logs 5_2_route.json]]
set route_metrics [read $handle]
close $handle
if {![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $route_metrics -> route_errors]} {
  fail "detailed route violation count not found in 5_2_route.json"
}

# Count the nets that the antenna check still flags
if {![regexp {"detailedroute__antenna__violating__nets":\s*([0-9]+)} $route_metrics -> antenna_nets]} {
  fail "antenna violation count not found in 5_2_route.json"
}

# Check the GDS with the flow's KLayout deck on one thread
# Global density rules are left out with the deck's own switch, because they
# hold for the whole chip with its fill and not for a block.
set deck [file join $env(FLOW_HOME) platforms ihp-sg13g2 drc sg13g2_minimal.lydrc]
set drc_report [file join $work drc.lyrdb]
puts "checking the GDS with [file tail $deck]"
if {[catch {exec klayout -b -r $deck -rd in_gds=[file join $results 6_final.gds] \
    -rd report_file=$drc_report -rd threads=1 -rd densityRules=false \
    >& [file join $work drc.log]} message]} {
  fail "the KLayout DRC deck stopped: [lindex [split $message \n] end]"
}
if {![file exists $drc_report]} {
  fail "the KLayout DRC deck wrote no report"
}
set handle [open $drc_report]
set drc_text [read $handle]
close $handle
if {![regexp {<items>} $drc_text]} {
  fail "the KLayout DRC report holds no item list"
}
set drc_errors [regexp -all {<item>} $drc_text]

# Print the figures
set area_text [read_number $text map_core_um2 timing_fast.log]
set die_area [read_number $text map_die_um2 timing_fast.log]
set cells [read_number $text map_cells timing_fast.log]
puts "note: violations count $route_errors left by the detailed router, $antenna_nets antenna nets and $drc_errors KLayout DRC markers (density rules left to the chip)"
puts "note: area_um2 is the core area; the die is $die_area um2 with the power ring"
puts "note: $cells cells without fillers; the flow ran in make map, and timing and DRC here took [child_cpu_seconds] CPU seconds"
puts "slack_slow_ns = [dict get $slack slow]"
puts "slack_fast_ns = [dict get $slack fast]"
puts "violations = [expr {$route_errors + $antenna_nets + $drc_errors}]"
puts "area_um2 = $area_text"
puts "cells = $cells"
