# Capacitor banks, drawn from the kit's generators

# Matching. The trim map absorbs the bit weights, so a bank needs only
# monotonic bits and units that are alike within a bit. Every unit is the
# same generated pair of devices in the same orientation with the same
# straps, so a switch scales by whole units, and each bit's MIM is one
# square plate whose side comes from the schematic, or two alike side by
# side (plates=2) where one would pass the generator's 30 um side. Both end
# banks are one cell, so they match each other.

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
# One unit is the kit's m=2 hv nmos, two devices in one guard ring. Drain
# and source are interchangeable, so the outer strips of each device carry
# top or vss and the inner strips carry mid, which runs straight across the
# gap. Every other row is mirrored, so that two rows share each band: a top
# band between a row and the mirrored row above it, a vss band between that
# row and the next one.
set pitch_finger 0.83
set gap_unit 0.6
set band 3.0

# Space between the plates of a two-plate MIM, wide enough for the
# TopMetal1 spacing between the caps' own top contacts
set gap_plate 2.0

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

# Plan a bit: its width, grid and column
proc plan_bit {bit} {
    global gap_unit band gap_plate
    set width [expr {[micron [dict get $bit switch_w]] / [dict get $bit fingers]}]
    set fingers [dict get $bit fingers]
    lassign [unit_shape $width $fingers] row ring half_width
    lassign [grid_shape [dict get $bit units]] rows columns
    set grid_width [expr {$columns * (2 * $half_width + $gap_unit) - $gap_unit}]
    set grid_height [expr {$rows * (2 * $ring + $band) + $band}]
    set plate [expr {[micron [dict get $bit cap_w]] + 1.2}]
    set plates [expr {[dict exists $bit plates] ? [dict get $bit plates] : 1}]
    set span [expr {$plates * $plate + ($plates - 1) * $gap_plate}]
    set width_column [expr {max($grid_width + 14.5, $span + 2.0)}]
    return [dict create width $width fingers $fingers row $row ring $ring \
        half_width $half_width rows $rows columns $columns grid_width $grid_width \
        grid_height $grid_height plate $plate plates $plates column $width_column]
}

# Draw one unit with its straps, centred at x, y; side -1 mirrors it
proc draw_unit {cell name x y shape side} {
    global pitch_finger
    dict with shape {}
    place $cell $name $x $y

    # Join mid across the gap on the inner strips
    for {set k 1} {$k < $fingers} {incr k 2} {
        set xs [expr {$x + [strip $k $fingers]}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y - $row}] [expr {$xs + 0.1}] [expr {$y + $row}]
    }

    # Take the outer strips to the top band on one side, vss on the other
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set xs [expr {$x + [strip $k $fingers]}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y + $side * $row}] [expr {$xs + 0.1}] [expr {$y + $side * ($ring + 1.0)}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y - $side * $row}] [expr {$xs + 0.1}] [expr {$y - $side * ($ring + 1.0)}]
    }

    # Strap every gate contact; the pair in the gap rises to Metal3
    set pad_left [expr {$x + [strip 0 $fingers] + 0.21}]
    set pad_right [expr {$x + [strip $fingers $fingers] - 0.21}]
    set x_upper [expr {$x + [strip 0 $fingers]}]
    set x_lower [expr {$x + [strip $fingers $fingers]}]
    rect metal1 [expr {$x_upper - 0.15}] [expr {$y + $side * 0.135}] $pad_right [expr {$y + $side * 0.345}]
    rect metal1 $pad_left [expr {$y - $side * 0.345}] [expr {$x_lower + 0.15}] [expr {$y - $side * 0.135}]
    foreach {xs sign} [list $x_upper 1 $x_lower -1] {
        set yv [expr {$y + $side * $sign * 0.24}]
        rect metal2 [expr {$xs - 0.25}] [expr {$y + $side * $sign * 0.09}] [expr {$xs + 0.25}] [expr {$y + $side * $sign * 0.39}]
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
    set y_mid [expr {$y + $side * $row}]
    for {set k 1} {$k < $fingers} {incr k 2} {
        set xs [expr {$x + [strip $k $fingers]}]
        rect metal3 [expr {$xs - 0.4}] [expr {$y_mid - 0.105}] [expr {$xs + 0.4}] [expr {$y_mid + 0.105}]
        cut via2 $xs $y_mid
        cut via3 $xs $y_mid
    }
}

# Paint a via array over an area; the metals around it are painted first
proc vias {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
}

# Metals of one band across the grid. A top band carries Metal2 to Metal5
# under the top plate; a vss band carries Metal1 to Metal5.
proc band_metals {kind x1 x2 yb} {
    global band
    set yt [expr {$yb + $band}]
    if {$kind eq "vss"} {
        rect metal1 $x1 $yb $x2 $yt
    }
    rect metal2 $x1 [expr {$yb + 0.5}] $x2 [expr {$yt - 0.5}]
    foreach layer {metal3 metal4 metal5} {
        rect $layer $x1 [expr {$yb + 0.1}] $x2 [expr {$yt - 0.1}]
    }
}

# Vias of one band. Neighbouring levels sit in alternate halves of the
# band, so that no three contacts stack.
proc band_vias {kind x1 x2 yb} {
    set lower [list [expr {$yb + 0.6}] [expr {$yb + 1.4}]]
    set upper [list [expr {$yb + 1.6}] [expr {$yb + 2.4}]]
    set x1 [expr {$x1 + 0.15}]
    set x2 [expr {$x2 - 0.15}]
    if {$kind eq "vss"} {
        set levels [list via1 $lower via2 $upper via3 $lower via4 $upper]
    } else {
        set levels [list via2 $lower via3 $upper via4 $lower via5 $upper]
    }
    foreach {via span} $levels {
        vias $via $x1 [lindex $span 0] $x2 [lindex $span 1]
    }
}

# Islands that take a vss band up to the TopMetal2 plane, with TopVia1
# under TopVia2. Returns the holes to cut in the top sheet.
proc vss_islands {x1 x2 yb light} {
    global band
    set yc [expr {$yb + $band / 2.0}]
    set holes {}
    if {$light} {
        set xc [snap [expr {($x1 + $x2) / 2.0}]]
        set islands [list [list [expr {$xc - 0.95}] [expr {$xc + 0.95}]]]
        set half 1.1
    } else {
        # Islands in a row, with TopMetal1 bridges between their holes
        set bridge 2.5
        set span [expr {$x2 - $x1 - 2.0}]
        set count [expr {max(1, int(($span + $bridge) / (12.0 + 3.28 + $bridge)))}]
        set length [expr {($span - ($count - 1) * $bridge) / $count - 3.28}]
        set islands {}
        for {set i 0} {$i < $count} {incr i} {
            set start [snap [expr {$x1 + 1.0 + 1.64 + $i * ($length + 3.28 + $bridge)}]]
            lappend islands [list $start [snap [expr {$start + $length}]]]
        }
        set half 1.93
    }
    foreach island $islands {
        lassign $island ix1 ix2
        lappend holes [list [expr {$ix1 - 1.64}] [expr {$yc - $half - 1.64}] [expr {$ix2 + 1.64}] [expr {$yc + $half + 1.64}]]
    }
    return [list $islands $half $holes]
}

# TopMetal2 must not run solid for 30 um (Slt.c), so the vss plane gets
# slots, kept clear of its vias and pins
set keep_outs {}
set slots {}
proc keep_out {x1 y1 x2 y2} {
    global keep_outs
    lappend keep_outs [list $x1 $y1 $x2 $y2]
}

proc slot {x1 y1 x2 y2} {
    global slots
    lappend slots [list $x1 $y1 $x2 $y2]
}

proc clear_of_keep_outs {x1 y1 x2 y2 margin} {
    global keep_outs
    foreach area $keep_outs {
        lassign $area a1 b1 a2 b2
        if {$x1 < $a2 + $margin && $x2 > $a1 - $margin && $y1 < $b2 + $margin && $y2 > $b1 - $margin} {
            return 0
        }
    }
    return 1
}

proc draw_islands {islands half yb} {
    global band
    set yc [expr {$yb + $band / 2.0}]
    foreach island $islands {
        lassign $island ix1 ix2
        rect metal6 $ix1 [expr {$yc - $half}] $ix2 [expr {$yc + $half}]
        rect metal7 $ix1 [expr {$yc - $half}] $ix2 [expr {$yc + $half}]
        vias via5 [expr {$ix1 + 0.35}] [expr {$yb + 0.75}] [expr {$ix2 - 0.35}] [expr {$yb + 1.45}]
        vias via6 $ix1 [expr {$yc - $half}] $ix2 [expr {$yc + $half}]
        keep_out $ix1 [expr {$yc - $half}] $ix2 [expr {$yc + $half}]
    }
}

# Draw one bit in the column from x_left, return its feet and sheet top
proc draw_bit {index bit plan x_left y_grid y_cap} {
    global gap_unit band
    dict with plan {}
    set tag_bit "xbit$index"
    set unit [generate sg13_hv_nmos w [format %.3f $width] l 0.45 nf $fingers m 2 \
        guard 1 viasrc 80 viadrn 80 viagate 0]
    set light [expr {$rows == 1}]

    # Spines: gate_lower, gate_upper left of the grid; mid, top right
    set x_grid [expr {round(($x_left + ($column - $grid_width - 2.5) / 2.0) * 100) / 100.0}]
    set x_grid_right [expr {$x_grid + $grid_width}]
    set x_lower [expr {$x_grid - 4.0}]
    set x_upper [expr {$x_grid - 1.6}]
    set x_mid [expr {$x_grid_right + 1.6}]
    set x_top [expr {$x_grid_right + 4.0}]
    set x_top_resistor [expr {$x_grid_right + 6.4}]
    set pitch_row [expr {2 * $ring + $band}]
    set pitch_unit [expr {round((2 * $half_width + $gap_unit) * 100) / 100.0}]
    set y_grid_top [expr {$y_grid + $grid_height}]

    # Bands first, so that no paint lands on a finished via
    for {set k 0} {$k <= $rows} {incr k} {
        set yb [expr {$y_grid + $k * $pitch_row}]
        band_metals [expr {$k % 2 ? "top" : "vss"}] $x_grid $x_grid_right $yb
    }

    # Units, row by row from the bottom, every odd row mirrored
    set units [dict get $bit units]
    set count 0
    set y_top_row 0
    for {set r 0} {$r < $rows && $count < $units} {incr r} {
        set side [expr {$r % 2 ? -1 : 1}]
        set y [expr {$y_grid + $band + $ring + $r * $pitch_row}]
        set y_top_row $y
        set first [expr {$x_grid + $half_width}]
        set in_row [expr {min($columns, $units - $count)}]
        set last_x [expr {$first + ($in_row - 1) * $pitch_unit}]

        # Gate lines to their spines, mid line to its spine
        set x_last_upper [expr {$last_x + [strip 0 $fingers]}]
        set x_last_lower [expr {$last_x + [strip $fingers $fingers]}]
        rect metal3 [expr {$x_upper - 0.25}] [expr {$y + $side * 0.14}] [expr {$x_last_upper + 0.145}] [expr {$y + $side * 0.34}]
        rect metal3 [expr {$x_lower - 0.25}] [expr {$y - $side * 0.34}] [expr {$x_last_lower + 0.145}] [expr {$y - $side * 0.14}]
        rect metal4 [expr {$first + [strip 1 $fingers] - 0.2}] [expr {$y + $side * $row - 0.15}] [expr {$x_mid + 0.2}] [expr {$y + $side * $row + 0.15}]

        for {set c 0} {$c < $in_row} {incr c} {
            set x_unit [expr {$first + $c * $pitch_unit}]
            draw_unit $unit "${tag_bit}_unit$count" $x_unit $y $plan $side
            for {set k 0} {$k <= $fingers} {incr k 2} {
                set xs [expr {$x_unit + [strip $k $fingers]}]
                cut via1 $xs [expr {$y - $side * ($ring + 1.05)}]
            }
            incr count
        }
        cut via3 $x_upper [expr {$y + $side * 0.24}]
        cut via3 $x_lower [expr {$y - $side * 0.24}]
    }
    if {$count != $units} {
        error "$tag_bit: placed $count units of $units"
    }

    # Top plate: a TopMetal1 sheet from the MIM over the grid, with holes
    # round the vss islands. A one-row bit takes a strip to its top band
    # alone, because its small Coff cannot carry a sheet's capacitance.
    set sheet_left [expr {$x_grid - ($light ? 0.3 : 1.0)}]
    set sheet_right [expr {$x_grid_right + ($light ? 0.3 : 1.0)}]
    set sheet_bottom [expr {$light ? $y_grid + $pitch_row - 0.1 : $y_grid - 0.5}]
    rect metal6 $sheet_left $sheet_bottom $sheet_right $y_cap
    set all_islands {}
    for {set k 0} {$k <= $rows} {incr k 2} {
        set yb [expr {$y_grid + $k * $pitch_row}]
        lassign [vss_islands $x_grid $x_grid_right $yb $light] islands half holes
        if {!$light} {
            foreach hole $holes {
                box {*}[lmap value $hole {um $value}]
                erase metal6
            }
        }
        lappend all_islands [list $islands $half $yb]
    }

    # Band vias and islands
    for {set k 0} {$k <= $rows} {incr k} {
        set yb [expr {$y_grid + $k * $pitch_row}]
        band_vias [expr {$k % 2 ? "top" : "vss"}] $x_grid $x_grid_right $yb
    }
    foreach entry $all_islands {
        draw_islands {*}$entry
    }

    # Slots in the plane over each top band
    if {!$light} {
        keep_out [expr {$x_grid - 1.0}] [expr {$y_grid - 1.0}] [expr {$x_grid_right + 1.0}] [expr {$y_grid_top + 1.0}]
        for {set k 1} {$k <= $rows} {incr k 2} {
            set yc [expr {$y_grid + $k * $pitch_row + $band / 2.0}]
            set length [expr {min(12.0, $grid_width - 4.0)}]
            for {set xs [expr {$x_grid + 2.0}]} {$xs + $length <= $x_grid_right - 2.0 + 1e-6} {set xs [expr {$xs + $length + 4.0}]} {
                slot $xs [expr {$yc - 1.25}] [expr {$xs + $length}] [expr {$yc + 1.25}]
            }
        }
    }

    # Bias resistors under their spines, heads aligned. The top resistor
    # hangs beside the grid with its head level with the first top band,
    # so the top node stays short, which matters most for the small bits.
    set y_resistor [expr {$y_grid - 2.0}]
    set y_head [expr {$y_resistor - 0.89}]
    set y_top_head [expr {$y_grid + $pitch_row + $band / 2.0}]
    set taps {}
    foreach {xs length_key role y_cell} [list $x_upper gate_l gu $y_resistor $x_lower gate_l gl $y_resistor \
            $x_mid mid_l mid $y_resistor $x_top_resistor top_l top [expr {$y_top_head + 0.89}]] {
        set length [micron [dict get $bit $length_key]]
        set resistor [generate rhigh w 0.5 l [format %.3f $length] bar 0]
        set y_centre [expr {$y_cell - $length / 2.0 - 1.17}]
        place $resistor "${tag_bit}_r$role" $xs $y_centre
        lappend taps $role $xs [expr {$y_centre - $length / 2.0 - 0.28}]
    }
    rect metal2 [expr {$x_grid_right - 0.5}] [expr {$y_top_head - 0.185}] [expr {$x_top_resistor + 0.18}] [expr {$y_top_head + 0.185}]

    # Spines from the resistor heads up to the top row
    rect metal4 [expr {$x_upper - 0.2}] [expr {$y_head - 0.2}] [expr {$x_upper + 0.2}] [expr {$y_top_row + 0.45}]
    rect metal4 [expr {$x_lower - 0.2}] [expr {$y_head - 0.2}] [expr {$x_lower + 0.2}] [expr {$y_top_row + 0.45}]
    rect metal4 [expr {$x_mid - 0.2}] [expr {$y_head - 0.2}] [expr {$x_mid + 0.2}] [expr {$y_top_row + $row + 0.15}]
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
    tag "${tag_bit}_top" metal2 $x_top $y_top_head

    set plane_top [expr {$light ? $y_grid + $band + 1.0 : $y_grid_top + 3.0}]
    return [list $taps $plane_top]
}

# Hang a MIM from the rf band. Its Metal5 plate, on rf, rises into the band
# through TopVia1 along its whole width.
proc draw_cap {name side x_centre y_rf height_rf} {
    set cell [generate cap_cmim w [format %.3f $side] l [format %.3f $side] wmin 1.14 lmin 1.14]
    set plate [expr {$side + 1.2}]
    set y_plate [expr {$y_rf - 2.0}]
    set y_centre [expr {$y_plate - $plate / 2.0}]
    place $cell $name $x_centre $y_centre
    set x1 [expr {$x_centre - $plate / 2.0}]
    set x2 [expr {$x_centre + $plate / 2.0}]
    rect metal5 $x1 [expr {$y_plate - 0.3}] $x2 [expr {$y_rf + $height_rf - 1.0}]
    vias via5 [expr {$x1 + 0.2}] [expr {$y_rf + 0.6}] [expr {$x2 - 0.2}] [expr {$y_rf + $height_rf - 1.4}]
    return $y_centre
}

# Draw a bank from its schematic
proc draw_bank {cell_name schematic} {
    global output generated band keep_outs slots gap_plate

    set keep_outs {}
    set slots {}
    # Generate each bank's devices afresh: a second GDS write of a shared
    # rhigh cell lost the pSD over its body
    set generated [dict create]
    lassign [read_bank $schematic] bits fixed_w
    load $cell_name
    box 0 0 0 0

    # Place the columns with the MSB under the feed and the other bits
    # alternately either side of it, largest nearest, the fixed cap last
    set order {0 2 4 6 7 5 3 1}
    set plans [dict create]
    set tallest 0
    set x 8.0
    foreach k $order {
        set bit [lindex $bits $k]
        set plan [plan_bit $bit]
        set longest 0
        foreach key {gate_l top_l mid_l} {
            set longest [expr {max($longest, [micron [dict get $bit $key]])}]
        }
        dict set plan x_left $x
        dict set plan drop [expr {2.0 + [dict get $plan plate] + 3.0 + [dict get $plan grid_height] + 2.0 + $longest + 2.34}]
        set tallest [expr {max($tallest, [dict get $plan drop])}]
        dict set plans $k $plan
        set x [expr {$x + [dict get $plan column] + 1.5}]
    }
    set x_fixed [expr {$x + ($fixed_w + 1.2) / 2.0 + 1.0}]
    set x_end [expr {$x_fixed + ($fixed_w + 1.2) / 2.0 + 4.0}]
    set x_lines_end [expr {$x_fixed - ($fixed_w + 1.2) / 2.0 - 1.0}]

    # Control lines: c0 to c7, then g0 to g7, with a vss shield between
    # every two. A g line swings 3.6 V, so two g lines side by side kick
    # the one that stays on above vddh when both neighbours rise.
    set y_lines 3.0
    set line_pitch 1.0
    set tracks 31
    set height_rf 10.0
    set y_rf [snap [expr {$y_lines + $tracks * $line_pitch + 1.5 + $tallest}]]
    proc track {line} {
        return [expr {$line < 8 ? 2 * $line + 16 : 2 * ($line - 8)}]
    }
    for {set t 0} {$t < $tracks} {incr t} {
        set y_line [expr {$y_lines + $t * $line_pitch}]
        set x_line_end [expr {$t % 2 ? $x_lines_end + 4.0 : $x_lines_end}]
        rect metal3 0 [expr {$y_line - 0.2}] $x_line_end [expr {$y_line + 0.2}]
    }

    # rf band on both thick metals
    rect metal6 0 $y_rf $x_end [expr {$y_rf + $height_rf}]
    rect metal7 0 $y_rf $x_end [expr {$y_rf + $height_rf}]

    # Bits; each grid hangs under its own MIM and each resistor under its grid
    set plane {}
    foreach k $order {
        set bit [lindex $bits $k]
        set plan [dict get $plans $k]
        set x [dict get $plan x_left]
        set x_centre [expr {$x + [dict get $plan column] / 2.0}]
        set plates [dict get $plan plates]
        set plate_pitch [expr {[dict get $plan plate] + $gap_plate}]
        for {set p 0} {$p < $plates} {incr p} {
            set x_plate [expr {$x_centre + ($p - ($plates - 1) / 2.0) * $plate_pitch}]
            set y_cap [draw_cap "xbit${k}_ct[expr {$p ? $p : {}}]" [micron [dict get $bit cap_w]] $x_plate $y_rf $height_rf]
        }
        set y_grid [expr {$y_rf - 2.0 - [dict get $plan plate] - 3.0 - [dict get $plan grid_height]}]
        lassign [draw_bit $k $bit $plan $x $y_grid $y_cap] taps plane_top
        lappend plane [expr {$x - 0.75}] [expr {$x + [dict get $plan column] + 0.75}] $plane_top

        # Bias feet down to the control lines
        foreach {role xs y_foot} $taps {
            set line [expr {$role in {gu gl} ? $k : $k + 8}]
            set y_line [expr {$y_lines + [track $line] * $line_pitch}]
            rect metal2 [expr {$xs - 0.18}] [expr {$y_line - 0.2}] [expr {$xs + 0.18}] $y_foot
            cut via2 $xs $y_line
        }
    }

    # Fixed cap: Metal5 plate on rf, TopMetal1 plate down to the vss plane
    set y_fixed [draw_cap "c1" $fixed_w $x_fixed $y_rf $height_rf]
    set y_fixed_plate [expr {$y_rf - 2.0 - $fixed_w - 1.2}]
    set half_fixed [expr {$fixed_w / 2.0 - 0.2}]
    rect metal6 [expr {$x_fixed - $half_fixed}] [expr {$y_fixed_plate - 4.3}] [expr {$x_fixed + $half_fixed}] $y_fixed
    lappend plane [expr {$x_fixed - $half_fixed - 3.0}] $x_end $y_fixed_plate

    # vss plane on TopMetal2 under the MIMs, stepped to each column
    set x_plane 0.0
    foreach {x1 x2 top} $plane {
        rect metal7 [expr {min($x_plane, $x1)}] 0 $x2 [expr {min($top, $y_rf - 5.2)}]
        set x_plane $x2
    }
    vias via6 [expr {$x_fixed - $half_fixed}] [expr {$y_fixed_plate - 4.0}] [expr {$x_fixed + $half_fixed}] [expr {$y_fixed_plate - 0.3}]
    keep_out [expr {$x_fixed - $half_fixed}] [expr {$y_fixed_plate - 4.0}] [expr {$x_fixed + $half_fixed}] [expr {$y_fixed_plate - 0.3}]

    # Shield bar up to the plane at the right end of the lines, where only
    # the shields reach; vias alternate sides so that no three stack
    set y_shield [expr {$y_lines + 16 * $line_pitch}]
    set y_bar_low [expr {$y_lines + $line_pitch - 1.2}]
    set y_bar_high [expr {$y_lines + ($tracks - 2) * $line_pitch + 1.2}]
    set x_stack [expr {$x_lines_end + 2.8}]
    foreach layer {metal3 metal4 metal5} {
        rect $layer [expr {$x_stack - 1.2}] $y_bar_low [expr {$x_stack + 1.2}] $y_bar_high
    }
    rect metal6 [expr {$x_stack - 1.3}] [expr {$y_bar_low - 0.1}] [expr {$x_stack + 1.3}] [expr {$y_bar_high + 0.1}]
    vias via3 [expr {$x_stack - 1.0}] [expr {$y_bar_low + 0.2}] [expr {$x_stack - 0.1}] [expr {$y_bar_high - 0.2}]
    vias via4 [expr {$x_stack + 0.1}] [expr {$y_bar_low + 0.2}] [expr {$x_stack + 1.0}] [expr {$y_bar_high - 0.2}]
    vias via5 [expr {$x_stack - 1.0}] [expr {$y_bar_low + 0.3}] [expr {$x_stack - 0.2}] [expr {$y_bar_high - 0.3}]
    vias via6 [expr {$x_stack - 1.3}] [expr {$y_bar_low - 0.1}] [expr {$x_stack + 1.3}] [expr {$y_bar_high + 0.1}]
    keep_out [expr {$x_stack - 1.3}] [expr {$y_bar_low - 0.1}] [expr {$x_stack + 1.3}] [expr {$y_bar_high + 0.1}]
    keep_out 0 [expr {$y_shield - 1.5}] 4.0 [expr {$y_shield + 1.5}]
    keep_out [expr {$x_end - 4.0}] [expr {$y_shield - 1.5}] $x_end [expr {$y_shield + 1.5}]

    # Slots on a lattice over the rest of the plane, each as long as the
    # keep-outs and the plane's edge allow. A slot that a grid's keep-out
    # blocks moves down by up to 9 um, or the plane under a grid that
    # starts just above a lattice row runs solid for more than 30 um.
    for {set ys 4.0} {$ys < $y_rf} {set ys [expr {$ys + 26.0}]} {
        set xs 3.0
        while {$xs + 4.0 <= $x_end - 2.5} {
            set length 0.0
            for {set shift 0.0} {$shift <= 9.0 && $length == 0.0} {set shift [expr {$shift + 1.0}]} {
                set y_slot [expr {$ys - $shift}]
                for {set trial 15.0} {$trial >= 4.0} {set trial [expr {$trial - 1.0}]} {
                    set top $y_rf
                    foreach {x1 x2 plane_top} $plane {
                        if {$x1 < $xs + $trial + 2.5 && $x2 > $xs - 2.5} {
                            set top [expr {min($top, $plane_top, $y_rf - 5.2)}]
                        }
                    }
                    if {$xs + $trial <= $x_end - 2.5 && $y_slot + 5.0 <= $top
                            && [clear_of_keep_outs $xs $y_slot [expr {$xs + $trial}] [expr {$y_slot + 2.5}] 1.5]} {
                        set length $trial
                        break
                    }
                }
            }
            if {$length > 0} {
                slot $xs $y_slot [expr {$xs + $length}] [expr {$y_slot + 2.5}]
                set xs [expr {$xs + $length + 6.0}]
            } else {
                set xs [expr {$xs + 1.0}]
            }
        }
    }
    foreach area $slots {
        box {*}[lmap value $area {um $value}]
        erase metal7
    }

    # rf band vias last, over the MIMs' TopVia1
    vias via6 0.5 [expr {$y_rf + 0.5}] [expr {$x_end - 0.5}] [expr {$y_rf + $height_rf - 0.5}]

    # Ports: rf at the feed over the MSB, the lines at their left ends,
    # vss on the plane at both sides and under the MSB. Magic's resistance
    # extraction takes the second vss label as the port's node.
    set msb [dict get $plans 7]
    tag rf metal7 [expr {[dict get $msb x_left] + [dict get $msb column] / 2.0}] [expr {$y_rf + $height_rf / 2.0}] 1
    for {set k 0} {$k < 8} {incr k} {
        tag g$k metal3 0.5 [expr {$y_lines + [track $k] * $line_pitch}] [expr {2 + $k}]
        tag c$k metal3 0.5 [expr {$y_lines + [track [expr {$k + 8}]] * $line_pitch}] [expr {10 + $k}]
    }
    tag vss metal7 2.0 $y_shield 18
    tag vss metal7 [expr {[dict get $msb x_left] + [dict get $msb column] / 2.0}] 1.0
    tag vss metal7 [expr {$x_end - 2.0}] $y_shield

    puts "banks: $cell_name drawn, [format %.1f $x_end] x [format %.1f [expr {$y_rf + $height_rf}]] um"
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
