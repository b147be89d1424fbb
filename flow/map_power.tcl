# Quiescent share of the calibration map

source [file join [file dirname [info script]] run_flow.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
  if {![info exists env($name)] || $env($name) eq ""} {
    fail "$name is not set"
  }
}

# Read the transistor part that the deck printed
set handle [open [file join $env(SIGNOFF_DIR) run.log]]
set deck_log [read $handle]
close $handle
if {![regexp -line {^iq_transistor_ua\s*=\s*(\S+)\s*$} $deck_log -> transistor_ua]
    || ![string is double -strict $transistor_ua]} {
  fail "iq_transistor_ua not found in run.log"
}

# The map's share is taken from typical Liberty only, so other corners stop here
if {$env(SIGNOFF_CORNER) ne "typ"} {
  puts "note: no map share at corner $env(SIGNOFF_CORNER); it is taken at typ from the routed netlist"
  exit 0
}

# The map routed by make map; the extraction and reports go in this run's folder
set flow [routed_map]
set work $env(SIGNOFF_DIR)

# Extract the routed map and report its power with the clock running
set volts 1.2
set hertz 50e6
set liberty [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib sg13g2_stdcell_typ_1p20V_25C.lib]
puts "reporting the routed map's power at typ"
set text [run_openroad [file normalize flow/map_power_report.tcl] [file join $work power.log] [list \
  MAP_LIBERTY $liberty \
  MAP_ODB [file join [results_dir $flow] 5_route.odb] \
  MAP_SDC [file normalize flow/constraint.sdc] \
  MAP_RCX_RULES [file join $env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules] \
  MAP_SPEF [file join $work 5_route.spef] \
  MAP_INSTANCE_REPORT [file join $work power_instances.rpt]]]
set cells_w [read_number $text map_total_w power.log]
set leakage_w [read_number $text map_leakage_w power.log]
set clock_net_f [read_number $text map_clock_net_f power.log]

# Add the free-running clock net, whose charge comes from the clock's driver
set clock_net_w [expr {$clock_net_f * $volts * $volts * $hertz}]
set map_ua [expr {($cells_w + $clock_net_w) / $volts * 1e6}]
set total_ua [expr {$transistor_ua + $map_ua}]

puts [format "note: iq_map_ua is report_power on the routed map at typical Liberty and 1.2 V with RCX wiring,\
clk at 50 MHz and every other input static (cells %.3f uA, of which leakage %.3f uA), plus %.1f fF of clk net\
switched at 50 MHz (%.3f uA)" [expr {$cells_w / $volts * 1e6}] [expr {$leakage_w / $volts * 1e6}] \
  [expr {$clock_net_f * 1e15}] [expr {$clock_net_w / $volts * 1e6}]]
puts "note: iq_total_ua is iq_transistor_ua from the deck plus iq_map_ua; the flow ran in make map, and the extraction and report here took [child_cpu_seconds] CPU seconds"
puts [format "iq_map_ua = %.4f" $map_ua]
puts [format "iq_total_ua = %.4f" $total_ua]
