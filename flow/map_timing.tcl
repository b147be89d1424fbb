# Routed map at one corner

set sta_recovery_removal_checks_enabled 1
read_liberty $::env(MAP_LIBERTY)
read_db $::env(MAP_RESULTS)/6_final.odb
read_sdc $::env(MAP_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(MAP_RESULTS)/6_final.spef

# Report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst setup and hold slack
puts "map_setup_slack_ns [format %.4f [worst_slack -max]]"
puts "map_hold_slack_ns [format %.4f [worst_slack -min]]"

# Print the die and core area and the cell count
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "map_die_um2 [format %.1f [expr {[$die dx] / $micron * [$die dy] / $micron}]]"
puts "map_core_um2 [format %.1f [expr {[$core dx] / $micron * [$core dy] / $micron}]]"
set cells 0
set fillers 0
foreach inst [$block getInsts] {
  if {[string match "sg13g2_fill_*" [[$inst getMaster] getName]]} {
    incr fillers
  } else {
    incr cells
  }
}
puts "map_cells $cells"
puts "map_fillers $fillers"
