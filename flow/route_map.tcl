# Route the calibration map once through the stock flow, to the merged GDS
#
# make map runs this into build/flow; the map_flow bench times and checks
# what it leaves there, and the quiescent bench reads its routed design.

source [file join [file dirname [info script]] run_flow.tcl]

if {[llength $argv] != 1} {
  fail "usage: tclsh flow/route_map.tcl WORK"
}
set work [file normalize [lindex $argv 0]]

# Start from an empty folder, as the flow does not track its configuration
file delete -force $work
run_flow $work finish
puts "note: the flow took [child_cpu_seconds] CPU seconds"
