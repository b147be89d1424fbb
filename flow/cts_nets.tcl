# Clock tree roots behind the clock gates

# Build trees only from the gate outputs, so that the clock pin drives the
# gates directly and no buffer on the free-running net toggles while idle
set roots {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq "sg13g2_lgcp_1"} {
    set net [[$inst findITerm GCLK] getNet]
    if {$net ne "NULL"} {
      lappend roots [$net getName]
    }
  }
}
if {[llength $roots] == 0} {
  error "no gated clock net found for the clock tree"
}
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $::env(CTS_BUF_DISTANCE) \
  -sink_clustering_size $::env(CTS_CLUSTER_SIZE) \
  -buf_list $::env(CTS_BUF_LIST) -dont_use_dummy_load -clk_nets $roots]
puts "Clock tree roots: [join $roots { }]"
