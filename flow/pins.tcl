# Clock pin placement

# Fix the clock pin at the middle of the west edge
set block [ord::get_db_block]
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
set middle [expr {([$die yMin] + [$die yMax]) / 2.0 / $micron}]
place_pin -pin_name clk -layer Metal3 -location [list 0 $middle] \
  -pin_size {0.6 0.3} -force_to_die_boundary
