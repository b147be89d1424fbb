# Capacitor banks, drawn from the kit's generators

# Matching. The trim map absorbs the bit weights, so a bank needs only
# monotonic bits and units that are alike within a bit. Every unit is the
# same generated pair of devices in the same orientation with the same
# straps, so a switch scales by whole units, and each bit's MIM is one
# square plate whose side comes from the schematic. Both end banks are one
# cell, so they match each other.

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output

# Round to the 5 nm grid
proc um {value} {
    return "[format %.3f [expr {round($value / 0.005) * 0.005}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Cut one via; the metal around it is painted first
proc cut {kind x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $kind
}

proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc tag {name layer x y {port 0}} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# Make one cell of each kind, keep its definition, drop the instance
set generated [dict create]
proc generate {device args} {
    global generated
    set key [list $device {*}$args]
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::$device probe {*}$args
        select cell probe
        dict set generated $key [instance list celldef]
        delete
    }
    return [dict get $generated $key]
}

proc micron {text} {
    regexp {^([0-9.eE+-]+)(u?)$} $text -> value unit
    return [expr {$unit eq "u" ? double($value) : $value * 1e6}]
}

# Read the bit sizes from the schematic's instance attributes
proc read_bank {schematic} {
    set handle [open $schematic]
    set text [read $handle]
    close $handle
    set bits {}
    foreach {all body} [regexp -all -inline {C \{bank_bit\.sym\}[^\{]*\{([^\}]*)\}} $text] {
        set bit [dict create name ""]
        foreach {pair key value} [regexp -all -inline {(\w+)=(\S+)} $body] {
            dict set bit $key $value
        }
        if {[dict get $bit cap_w] ne [dict get $bit cap_l]} {
            error "$schematic: [dict get $bit name] has a MIM that is not square"
        }
        lappend bits $bit
    }
    set bits [lsort -dictionary -index 1 $bits]
    if {![regexp {C \{sg13g2_pr/cap_cmim\.sym\}[^\{]*\{name=C1\s+[^\}]*w=(\S+)\s+l=(\S+)} $text -> fixed_w fixed_l]} {
        error "$schematic: no fixed cap C1"
    }
    if {$fixed_w ne $fixed_l} {
        error "$schematic: the fixed cap C1 is not square"
    }
    if {[llength $bits] != 8} {
        error "$schematic: [llength $bits] bank_bit instances, not 8"
    }
    return [list $bits [micron $fixed_w]]
}

# Unit geometry
# One unit is the kit's m=2 hv nmos: the lower device in the bottom row and
# the upper one in the top row, in one guard ring. Drain and source are
# interchangeable, so the outer strips of each row carry top or vss and the
# inner strips carry mid, which then runs straight across the gap.
set pitch_finger 0.83
set gap_unit 0.6
set bus 1.4

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc unit_shape {width fingers} {
    global pitch_finger
    set row [snap [expr {$width / 2.0 + 0.4625}]]
    set ring [snap [expr {$width + 1.0525}]]
    set half_width [expr {$fingers * $pitch_finger / 2.0 + 0.97}]
    return [list $row $ring $half_width]
}

proc strip {k fingers} {
    global pitch_finger
    return [expr {($k - $fingers / 2.0) * $pitch_finger}]
}

proc grid_shape {units} {
    set rows [expr {int(ceil(sqrt($units / 2.0)))}]
    set columns [expr {int(ceil(double($units) / $rows))}]
    return [list $rows $columns]
}

# Plan a bit: its width, grid and spine positions
proc plan_bit {bit} {
    global gap_unit bus
    set width [expr {[micron [dict get $bit switch_w]] / [dict get $bit fingers]}]
    set fingers [dict get $bit fingers]
    lassign [unit_shape $width $fingers] row ring half_width
    lassign [grid_shape [dict get $bit units]] rows columns
    set grid_width [expr {$columns * (2 * $half_width + $gap_unit) - $gap_unit}]
    set grid_height [expr {$rows * (2 * $ring + 2 * $bus + 0.5) - 0.5}]
    set plate [expr {[micron [dict get $bit cap_w]] + 1.2}]
    set width_column [expr {max($grid_width + 14.5, $plate + 2.0)}]
    return [dict create width $width fingers $fingers row $row ring $ring \
        half_width $half_width rows $rows columns $columns grid_width $grid_width \
        grid_height $grid_height plate $plate column $width_column]
}

# Draw one unit with its straps, centred at x, y
proc draw_unit {cell name x y shape} {
    global pitch_finger
    dict with shape {}
    place $cell $name $x $y

    # Join mid across the gap on the inner strips
    for {set k 1} {$k < $fingers} {incr k 2} {
        set xs [expr {$x + [strip $k $fingers]}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y - $row}] [expr {$xs + 0.1}] [expr {$y + $row}]
    }

    # Take the outer strips to top above and to vss below
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set xs [expr {$x + [strip $k $fingers]}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y + $row}] [expr {$xs + 0.1}] [expr {$y + $ring + 1.0}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y - $ring - 1.0}] [expr {$xs + 0.1}] [expr {$y - $row}]
    }

    # Strap every gate contact; the pair in the gap rises to Metal3
    set pad_left [expr {$x + [strip 0 $fingers] + 0.21}]
    set pad_right [expr {$x + [strip $fingers $fingers] - 0.21}]
    set x_upper [expr {$x + [strip 0 $fingers]}]
    set x_lower [expr {$x + [strip $fingers $fingers]}]
    rect metal1 [expr {$x_upper - 0.15}] [expr {$y + 0.135}] $pad_right [expr {$y + 0.345}]
    rect metal1 $pad_left [expr {$y - 0.345}] [expr {$x_lower + 0.15}] [expr {$y - 0.135}]
    foreach {xs side} [list $x_upper 1 $x_lower -1] {
        set yv [expr {$y + $side * 0.24}]
        rect metal2 [expr {$xs - 0.25}] [expr {$y + $side * 0.09}] [expr {$xs + 0.25}] [expr {$y + $side * 0.39}]
        cut via1 $xs $yv
        cut via2 $xs $yv
    }

    # Widen the outer gate contacts to the Metal1 minimum area
    for {set k 0} {$k < $fingers} {incr k} {
        set xs [expr {$x + [strip $k $fingers] + $pitch_finger / 2.0}]
        rect metal1 [expr {$xs - 0.3}] [expr {$y + $ring - 0.45}] [expr {$xs + 0.3}] [expr {$y + $ring - 0.29}]
        rect metal1 [expr {$xs - 0.3}] [expr {$y - $ring + 0.29}] [expr {$xs + 0.3}] [expr {$y - $ring + 0.45}]
    }

    # Lift mid to Metal4 on every inner strip
    for {set k 1} {$k < $fingers} {incr k 2} {
        set xs [expr {$x + [strip $k $fingers]}]
        rect metal3 [expr {$xs - 0.4}] [expr {$y + $row - 0.105}] [expr {$xs + 0.4}] [expr {$y + $row + 0.105}]
        cut via2 $xs [expr {$y + $row}]
        cut via3 $xs [expr {$y + $row}]
    }
}

# Draw one bit in the column from x_left, return its tap positions
proc draw_bit {index bit plan x_left y_resistor y_grid y_rail} {
    global gap_unit bus
    dict with plan {}
    set tag_bit "xbit$index"
    set unit [generate sg13_hv_nmos w [format %.3f $width] l 0.45 nf $fingers m 2 \
        guard 1 viasrc 80 viadrn 80 viagate 0]

    # Spines: vss, gate_lower, gate_upper left of the grid; mid, top right
    set x_grid [expr {round(($x_left + ($column - $grid_width - 2.5) / 2.0) * 100) / 100.0}]
    set x_grid_right [expr {$x_grid + $grid_width}]
    set x_vss [expr {$x_grid - 6.0}]
    set x_lower [expr {$x_grid - 4.0}]
    set x_upper [expr {$x_grid - 1.6}]
    set x_mid [expr {$x_grid_right + 1.6}]
    set x_top [expr {$x_grid_right + 4.0}]
    set x_top_resistor [expr {$x_grid_right + 6.4}]

    # Units, row by row from the bottom: row metal first, then the units
    # and their vias, so that no paint lands on a finished via
    set pitch_row [expr {2 * $ring + 2 * $bus + 0.5}]
    set pitch_unit [expr {round((2 * $half_width + $gap_unit) * 100) / 100.0}]
    set units [dict get $bit units]
    set count 0
    set y_top_row 0
    for {set r 0} {$r < $rows && $count < $units} {incr r} {
        set y [expr {round(($y_grid + $ring + $bus + $r * $pitch_row) * 100) / 100.0}]
        set y_top_row $y
        set first [expr {$x_grid + $half_width}]
        set in_row [expr {min($columns, $units - $count)}]
        set last_x [expr {$first + ($in_row - 1) * $pitch_unit}]
        set left_x [expr {$first - $half_width}]
        set right_x [expr {$last_x + $half_width}]

        # Row buses: top over the row, vss under it
        rect metal2 $left_x [expr {$y + $ring + 0.7}] [expr {$x_top + 0.3}] [expr {$y + $ring + $bus}]
        rect metal1 $left_x [expr {$y - $ring - $bus}] $right_x [expr {$y - $ring}]
        rect metal2 [expr {$x_vss - 0.5}] [expr {$y - $ring - $bus}] $right_x [expr {$y - $ring - 0.7}]

        # Gate lines to their spines, mid line to its spine
        set x_last_upper [expr {$last_x + [strip 0 $fingers]}]
        set x_last_lower [expr {$last_x + [strip $fingers $fingers]}]
        rect metal3 [expr {$x_upper - 0.25}] [expr {$y + 0.14}] [expr {$x_last_upper + 0.145}] [expr {$y + 0.34}]
        rect metal3 [expr {$x_lower - 0.25}] [expr {$y - 0.34}] [expr {$x_last_lower + 0.145}] [expr {$y - 0.14}]
        rect metal4 [expr {$first + [strip 1 $fingers] - 0.2}] [expr {$y + $row - 0.15}] [expr {$x_mid + 0.2}] [expr {$y + $row + 0.15}]

        for {set c 0} {$c < $in_row} {incr c} {
            set x_unit [expr {$first + $c * $pitch_unit}]
            draw_unit $unit "${tag_bit}_unit$count" $x_unit $y $plan
            for {set k 0} {$k <= $fingers} {incr k 2} {
                set xs [expr {$x_unit + [strip $k $fingers]}]
                cut via1 $xs [expr {$y - $ring - 1.05}]
            }
            incr count
        }
        cut via3 $x_upper [expr {$y + 0.24}]
        cut via3 $x_lower [expr {$y - 0.24}]
    }
    if {$count != $units} {
        error "$tag_bit: placed $count units of $units"
    }

    # Bias resistors under their spines, heads aligned. The top resistor
    # hangs beside the grid with its head level with the top row, so the
    # top node stays short, which matters most for the small bits' Coff.
    set y_head [expr {$y_resistor - 0.89}]
    set y_grid_top [expr {$y_top_row + $ring + $bus}]
    set y_top_head [expr {$y_grid_top + 1.0 - 0.89}]
    set taps {}
    foreach {xs length_key role y_cell} [list $x_upper gate_l gu $y_resistor $x_lower gate_l gl $y_resistor \
            $x_mid mid_l mid $y_resistor $x_top_resistor top_l top [expr {$y_grid_top + 1.0}]] {
        set length [micron [dict get $bit $length_key]]
        set resistor [generate rhigh w 0.5 l [format %.3f $length] bar 0]
        set y_centre [expr {$y_cell - $length / 2.0 - 1.17}]
        place $resistor "${tag_bit}_r$role" $xs $y_centre
        lappend taps $role $xs [expr {$y_centre - $length / 2.0 - 0.28}]
    }
    rect metal2 [expr {$x_top - 0.3}] [expr {$y_top_head - 0.185}] [expr {$x_top_resistor + 0.18}] [expr {$y_top_head + 0.185}]

    # Spines from the resistor heads up to the top row
    rect metal4 [expr {$x_upper - 0.2}] [expr {$y_head - 0.2}] [expr {$x_upper + 0.2}] [expr {$y_top_row + 0.45}]
    rect metal4 [expr {$x_lower - 0.2}] [expr {$y_head - 0.2}] [expr {$x_lower + 0.2}] [expr {$y_top_row - 0.05}]
    rect metal4 [expr {$x_mid - 0.2}] [expr {$y_head - 0.2}] [expr {$x_mid + 0.2}] [expr {$y_top_row + $row + 0.15}]
    rect metal2 [expr {$x_vss - 0.5}] $y_rail [expr {$x_vss + 0.5}] [expr {$y_top_row - $ring - 0.7}]
    foreach xs [list $x_upper $x_lower $x_mid] {
        rect metal2 [expr {$xs - 0.18}] [expr {$y_head - 0.3}] [expr {$xs + 0.18}] [expr {$y_head + 0.2}]
        rect metal3 [expr {$xs - 0.4}] [expr {$y_head - 0.105}] [expr {$xs + 0.4}] [expr {$y_head + 0.105}]
        cut via2 $xs $y_head
        cut via3 $xs $y_head
    }

    # Label the bit's own nodes for the benches
    tag "${tag_bit}_gate_upper" metal4 $x_upper [expr {$y_head + 1.0}]
    tag "${tag_bit}_gate_lower" metal4 $x_lower [expr {$y_head + 1.0}]
    tag "${tag_bit}_mid" metal4 $x_mid [expr {$y_head + 1.0}]
    tag "${tag_bit}_top" metal2 $x_top [expr {$y_grid_top + 0.5}]

    set y_bottom_bus [expr {$y_grid + 2 * $ring + $bus + 0.7}]
    return [list $x_top $y_bottom_bus $taps]
}

# Hang a MIM from the rf rail, its Metal5 plate on rf, and take its
# TopMetal1 plate down to Metal2 at x_tap
proc draw_cap {name side x_centre y_rail_rf x_tap} {
    global stack
    # The generator's own floor is 2 um, the rule's (MIM.a) 1.14 um
    set cell [generate cap_cmim w [format %.3f $side] l [format %.3f $side] wmin 1.14 lmin 1.14]
    set plate [expr {$side + 1.2}]
    set y_centre [expr {$y_rail_rf + 0.5 - $plate / 2.0}]
    place $cell $name $x_centre $y_centre
    set y_stack [expr {$y_centre - $plate / 2.0 - 2.5}]
    place $stack "${name}_stack" $x_tap $y_stack
    rect metal6 [expr {$x_centre - 0.82}] [expr {$y_stack - 0.82}] [expr {$x_centre + 0.82}] $y_centre
    rect metal6 [expr {min($x_centre, $x_tap) - 0.82}] [expr {$y_stack - 0.82}] [expr {max($x_centre, $x_tap) + 0.82}] [expr {$y_stack + 0.82}]
    return $y_stack
}

# Draw a bank from its schematic
proc draw_bank {cell_name schematic} {
    global output stack generated

    # Generate each bank's devices afresh: a second GDS write of a shared
    # rhigh cell lost the pSD over its body
    set generated [dict create]
    lassign [read_bank $schematic] bits fixed_w
    load $cell_name
    box 0 0 0 0
    set stack [generate via metalbot metal2 metaltop metal6]

    # Plan the columns. Each grid hangs right under its own MIM, and its
    # resistors right under the grid, so top, mid and the gates stay short
    # and only the feet on the control lines differ in length.
    set plans {}
    set tallest 0
    set x 8.0
    foreach bit $bits {
        set plan [plan_bit $bit]
        set longest 0
        foreach key {gate_l top_l mid_l} {
            set longest [expr {max($longest, [micron [dict get $bit $key]])}]
        }
        dict set plan x_left $x
        dict set plan drop [expr {[dict get $plan plate] + 4.0 + [dict get $plan grid_height] + 2.0 + $longest + 2.34}]
        set tallest [expr {max($tallest, [dict get $plan drop])}]
        lappend plans $plan
        set x_lines_end [expr {$x + ([dict get $plan column] + [dict get $plan grid_width] - 2.5) / 2.0 + 6.9}]
        set x [expr {$x + [dict get $plan column] + 1.5}]
    }
    set x_fixed [expr {$x + ($fixed_w + 1.2) / 2.0 + 1.0}]
    set x_fixed_tap [expr {$x_fixed + ($fixed_w + 1.2) / 2.0 + 1.0}]
    set x_end [expr {$x_fixed_tap + 2.0}]
    set y_rail 0.0
    set y_lines 3.0
    set line_pitch 1.0
    set y_rf [expr {round(($y_lines + 16 * $line_pitch + 1.5 + $tallest) * 100) / 100.0}]

    # Rails and control lines
    rect metal5 0 $y_rf $x_end [expr {$y_rf + 3.0}]
    rect metal2 0 $y_rail $x_end [expr {$y_rail + 2.0}]
    for {set line 0} {$line < 16} {incr line} {
        set y_line [expr {$y_lines + $line * $line_pitch}]
        rect metal3 0 [expr {$y_line - 0.2}] $x_lines_end [expr {$y_line + 0.2}]
    }

    # Bits in weight order along the rf rail
    for {set k 0} {$k < 8} {incr k} {
        set bit [lindex $bits $k]
        set plan [lindex $plans $k]
        set x [dict get $plan x_left]
        set y_grid [expr {$y_rf + 0.5 - [dict get $plan plate] - 4.0 - [dict get $plan grid_height]}]
        set y_resistor [expr {$y_grid - 2.0}]
        lassign [draw_bit $k $bit $plan $x $y_resistor $y_grid $y_rail] x_top y_bottom_bus taps
        set x_centre [expr {$x + [dict get $plan column] / 2.0}]
        set y_stack [draw_cap "xbit${k}_ct" [micron [dict get $bit cap_w]] $x_centre $y_rf $x_top]
        rect metal2 [expr {$x_top - 0.3}] $y_bottom_bus [expr {$x_top + 0.3}] [expr {$y_stack + 0.4}]

        # Bias feet down to the control lines
        foreach {role xs y_foot} $taps {
            set line [expr {$role in {gu gl} ? 2 * $k : 2 * $k + 1}]
            set y_line [expr {$y_lines + $line * $line_pitch}]
            rect metal2 [expr {$xs - 0.18}] [expr {$y_line - 0.2}] [expr {$xs + 0.18}] $y_foot
            cut via2 $xs $y_line
        }
    }

    # Fixed cap: Metal5 plate on rf, TopMetal1 plate down to vss
    set y_stack [draw_cap "c1" $fixed_w $x_fixed $y_rf $x_fixed_tap]
    rect metal2 [expr {$x_fixed_tap - 0.5}] $y_rail [expr {$x_fixed_tap + 0.5}] [expr {$y_stack + 0.4}]

    # Ports on the left ends of the rails and lines
    tag rf metal5 1.0 [expr {$y_rf + 1.5}] 1
    for {set k 0} {$k < 8} {incr k} {
        tag g$k metal3 0.5 [expr {$y_lines + 2 * $k * $line_pitch}] [expr {2 + $k}]
        tag c$k metal3 0.5 [expr {$y_lines + (2 * $k + 1) * $line_pitch}] [expr {10 + $k}]
    }
    tag vss metal2 1.0 [expr {$y_rail + 1.0}] 18

    puts "banks: $cell_name drawn, [format %.1f $x_end] x [format %.1f [expr {$y_rf + 3.0}]] um"
    select top cell
    gds write $output/${cell_name}.raw.gds
    puts "banks: wrote $output/${cell_name}.raw.gds"
}

# Stop Magic with an error code on any failure, not at its prompt
if {[catch {
    draw_bank bank_end xschem/bank_end.sch
    draw_bank bank_mid xschem/bank_mid.sch
} message]} {
    puts stderr "banks: $message"
    exit 1
}
quit -noprompt
