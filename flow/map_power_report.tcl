# Quiescent power of the routed map

read_liberty $::env(MAP_LIBERTY)
read_db $::env(MAP_ODB)
read_sdc $::env(MAP_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wiring with the flow's rules
define_process_corner -ext_model_index 0 typ
extract_parasitics -ext_model_file $::env(MAP_RCX_RULES)
write_spef $::env(MAP_SPEF)
read_spef $::env(MAP_SPEF)

# Hold every input static with reset released, and leave the clock running
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports rst_n -activity 0 -duty 1
report_power -digits 6

# Show what each clock gate passes and what the free-running net carries
foreach pin [get_pins -hierarchical */GCLK] {
  puts "gated clock [get_full_name $pin]: [get_property $pin activity]"
}
report_net -digits 6 clk
report_power -instances [get_cells *] -digits 6 > $::env(MAP_INSTANCE_REPORT)

# Print the totals in watts and farads
set scene [sta::cmd_scene]
lassign [sta::design_power $scene] internal switching leakage total
puts "map_internal_w $internal"
puts "map_switching_w $switching"
puts "map_leakage_w $leakage"
puts "map_total_w $total"
set clock_net [get_nets clk]
puts "map_clock_net_f [$clock_net capacitance $scene max]"
