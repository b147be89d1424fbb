# Root clock gates beside the clock pin

# Find the clock pin and the row nearest to it
set block [ord::get_db_block]
set pin_box [lindex [[$block findBTerm clk] getBPins] 0]
set pin_y [expr {([[$pin_box getBBox] yMin] + [[$pin_box getBBox] yMax]) / 2}]
set nearest ""
foreach row [$block getRows] {
  set row_box [$row getBBox]
  set distance [expr {abs(([$row_box yMin] + [$row_box yMax]) / 2 - $pin_y)}]
  if {$nearest eq "" || $distance < $best} {
    set nearest $row
    set best $distance
  }
}
if {$nearest eq ""} {
  error "no placement row found for the clock gates"
}

# Fix every latch gate side by side at the west end of that row
set origin [$nearest getOrigin]
set x [lindex $origin 0]
set count 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ne "sg13g2_lgcp_1"} {
    continue
  }
  $inst setOrient [$nearest getOrient]
  $inst setLocation $x [lindex $origin 1]
  $inst setPlacementStatus FIRM
  puts "Clock gate [$inst getName] fixed at [expr {double($x) / [$block getDbUnitsPerMicron]}] um"
  set x [expr {$x + [[$inst getMaster] getWidth]}]
  incr count
}
if {$count == 0} {
  error "no sg13g2_lgcp_1 clock gate in the netlist"
}
