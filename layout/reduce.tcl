# Extracted netlist reduction

# Read a value with an optional SPICE scale suffix
proc value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf]?)$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

proc usage {} {
    puts stderr "usage: tclsh layout/reduce.tcl ?-fingers 0|1? ?-share RATIO? ?-spread OHM? ?-control OHM? ?-short OHM? ?-tau SECOND? ?-degree N? ?-prune RATIO?\
        ?-float OHM? ?-coupling FARAD? ?-ground NET? ?-bias MODEL,...? ?-keep PATTERN? ?-tc PER_KELVIN? ?-rename SUBCKT?\
        FULL.spice REDUCED.spice"
    exit 2
}

proc fail {message} {
    global netlist
    puts stderr "reduce: $netlist: $message"
    exit 1
}

# Options
# The wiring's temperature coefficient about 25 C is taken as the coils'
# 3.5e-3 per K, because the kit's documents on this machine give no readable
# figure for the metals.
set settings [dict create fingers 1 share 0.005 spread 0.05 control 1 short 0.01 tau 1e-13 degree 30 prune 1e-5 float 1e12 coupling 0.1e-15 \
    ground vss keep {} bias {rhigh rppd rsil} tc 3.5e-3 rename {}]
while {[string match "-*" [lindex $argv 0]]} {
    set key [string range [lindex $argv 0] 1 end]
    if {![dict exists $settings $key] || [llength $argv] < 2} {
        usage
    }
    set setting [lindex $argv 1]
    if {$key ni {ground keep bias rename} && ![string is double -strict $setting]} {
        usage
    }
    if {$key eq "bias"} {
        set setting [split $setting ,]
    }
    if {$key eq "keep"} {
        dict lappend settings keep $setting
    } else {
        dict set settings $key $setting
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 2} {
    usage
}
lassign $argv netlist target
dict with settings {}
set fingers_joined $fingers

if {[catch {open $netlist} file]} {
    fail "cannot be read"
}
set text [read $file]
close $file

# Join continuation lines
set lines {}
foreach line [split $text "\n"] {
    if {[string match "+*" $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# Read the one subcircuit
set subckt ""
set ends 0
set header {}
set resistors {}
set capacitors {}
set devices {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words] || [string match "\\**" [lindex $words 0]]} {
        continue
    }
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        if {$subckt ne "" || [llength $words] < 3} {
            fail "a second or empty .subckt line: $line"
        }
        set subckt [lindex $words 1]
        set ports [lrange $words 2 end]
        set header $line
        continue
    }
    if {$first eq ".ends"} {
        if {$subckt eq "" || $ends} {
            fail ".ends without its .subckt"
        }
        set ends 1
        continue
    }
    if {$subckt eq "" || $ends} {
        fail "line outside the subcircuit: $line"
    }
    switch -glob -- $first {
        r* - c* {
            if {[llength $words] != 4} {
                fail "unparsed line: $line"
            }
            lassign $words name plus minus setting
            if {[catch {value $setting} amount] || $amount < 0} {
                fail "unparsed value '$setting' on $name"
            }
            if {[string match r* $first]} {
                lappend resistors [list $name $plus $minus $amount]
            } else {
                lappend capacitors [list $name $plus $minus $amount]
            }
        }
        x* {
            set split [lsearch -glob $words "*=*"]
            if {$split < 0} {
                set split [llength $words]
            }
            if {$split < 3} {
                fail "unparsed line: $line"
            }
            set nodes [lrange $words 1 [expr {$split - 2}]]
            set model [lindex $words [expr {$split - 1}]]
            set parameters [dict create]
            foreach pair [lrange $words $split end] {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $pair -> key setting]} {
                    fail "unparsed parameter '$pair' on [lindex $words 0]"
                }
                dict set parameters $key $setting
            }
            lappend devices [list [lindex $words 0] $nodes $model $parameters]
        }
        default {
            fail "unparsed line: $line"
        }
    }
}
if {$subckt eq ""} {
    fail "no .subckt line"
}
if {!$ends} {
    fail "no .ends line"
}
set wiring_model "wiring r tnom=25 tc1=$tc"

# Name classes
# A Magic subnode is named after its net with a __ suffix, so the net's own
# name stays a node of its own wherever a label put it.
proc root {node} {
    set cut [string first "__" $node]
    if {$cut < 0} {
        return $node
    }
    return [string range $node 0 [expr {$cut - 1}]]
}

# Test point at each bit's capacitor plate
# Magic gives a net's own name to the point where its label lies, which on a
# bit's top net is a point of the wiring between the capacitor and the
# switch. A bench that splits a bit into its capacitor and its switch reads
# the top node at the capacitor's plate instead: the off-port terminal of the
# net's first MIM capacitor (by instance name, numbers read as numbers) gets
# a test point NET_plate, joined to it by a resistor that carries no
# current, in the full and the reduced netlist alike (doc/failures.rst,
# F-44).
proc plate_points {devices ports} {
    set plates [dict create]
    foreach device [lsort -dictionary -index 0 $devices] {
        lassign $device name nodes model
        if {![string match -nocase cap_cmim $model] || [llength $nodes] != 2} {
            continue
        }
        foreach node $nodes {
            set net [root $node]
            if {$net ni $ports && ![dict exists $plates $net]} {
                dict set plates $net $node
            }
        }
    }
    set lines {}
    dict for {net node} $plates {
        lappend lines "Rplate_$net ${net}_plate $node 1 wiring"
    }
    return $lines
}

# Only rename the subcircuit and give its resistors the wiring's coefficient
if {$rename ne ""} {
    set output {}
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                lappend output [join [lreplace $words 1 1 $rename]] ".model $wiring_model"
            }
            .ends {
                lappend output {*}[plate_points $devices $ports] ".ends $rename"
            }
            r* {
                lappend output "$line wiring"
                incr count
            }
            default {
                lappend output $line
            }
        }
    }
    set file [open $target w]
    puts $file [join $output "\n"]
    close $file
    puts "reduce: [file tail $netlist], $subckt renamed $rename, $count resistors given tc1=$tc"
    exit 0
}

# Count what came in
proc node_set {resistors capacitors devices} {
    set seen [dict create]
    foreach element [concat $resistors $capacitors] {
        dict set seen [lindex $element 1] 1
        dict set seen [lindex $element 2] 1
    }
    foreach device $devices {
        foreach node [lindex $device 1] {
            dict set seen $node 1
        }
    }
    return $seen
}
proc census {resistors capacitors devices} {
    set seen [node_set $resistors $capacitors $devices]
    return [list [expr {[llength $resistors] + [llength $capacitors] + [llength $devices]}] [dict size $seen]]
}
lassign [census $resistors $capacitors $devices] elements_before nodes_before

proc grounded {node} {
    global ground
    expr {$node eq "0" || [root $node] eq $ground}
}

set protected [dict create 0 1]
foreach port $ports {
    dict set protected $port 1
}
set all_nodes [node_set $resistors $capacitors $devices]
dict for {node -} $all_nodes {
    set base [root $node]
    if {$base ne $node && [dict exists $all_nodes $base]} {
        dict set protected $base 1
    }
    foreach pattern $keep {
        if {[string match $pattern $node]} {
            dict set protected $node 1
        }
    }
}

# Device terminals, followed through merges
array set parent {}
proc find {node} {
    global parent
    while {[info exists parent($node)]} {
        set node $parent($node)
    }
    return $node
}
set terminal [dict create]
foreach device $devices {
    foreach node [lindex $device 1] {
        dict set terminal $node 1
    }
}

# Graph
# adjacent(n) is a dict of neighbour to conductance, and coupled(n) a dict of
# neighbour to capacitance, each kept on both ends.
array set adjacent {}
array set coupled {}
foreach node [dict keys $all_nodes] {
    set adjacent($node) {}
    set coupled($node) {}
}
proc accumulate {name key amount} {
    upvar #0 $name table
    if {[dict exists $table $key]} {
        dict set table $key [expr {[dict get $table $key] + $amount}]
    } else {
        dict set table $key $amount
    }
}
proc connect {a b conductance} {
    global adjacent
    if {$a eq $b} {
        return
    }
    accumulate adjacent($a) $b $conductance
    accumulate adjacent($b) $a $conductance
}
proc disconnect {a b} {
    global adjacent
    dict unset adjacent($a) $b
    dict unset adjacent($b) $a
}
proc couple {a b farad} {
    global coupled
    if {$a eq $b || $farad == 0} {
        return
    }
    accumulate coupled($a) $b $farad
    accumulate coupled($b) $a $farad
}

# Drop the floating ties, but keep those of a piece that carries a device
# and would have no other DC path
set ties {}
foreach resistor $resistors {
    lassign $resistor name plus minus ohm
    if {$ohm >= $float} {
        lappend ties $resistor
    } elseif {$ohm == 0} {
        fail "zero resistance on $name"
    } else {
        connect $plus $minus [expr {1.0 / $ohm}]
    }
}
foreach capacitor $capacitors {
    lassign $capacitor name plus minus farad
    couple $plus $minus $farad
}
proc piece {start} {
    global adjacent
    set seen [dict create $start 1]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach next [dict keys $adjacent($node)] {
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    return [dict keys $seen]
}
set restored 0
set verdict [dict create]
foreach tie $ties {
    lassign $tie name plus minus ohm
    foreach node [list $plus $minus] {
        if {[dict exists $verdict $node]} {
            continue
        }
        set nodes [piece $node]
        set anchored 0
        set carries 0
        foreach member $nodes {
            if {[dict exists $protected $member] || [grounded $member]} {
                set anchored 1
            }
            if {[dict exists $terminal $member]} {
                set carries 1
            }
        }
        foreach member $nodes {
            dict set verdict $member [expr {!$anchored && $carries}]
        }
    }
    if {[dict get $verdict $plus] || [dict get $verdict $minus]} {
        connect $plus $minus [expr {1.0 / $ohm}]
        incr restored
    }
}
set dropped [expr {[llength $ties] - $restored}]

# Node states
proc internal {node} {
    global protected terminal
    expr {![dict exists $protected $node] && ![dict exists $terminal $node]}
}
proc summed {table node} {
    upvar #0 $table values
    set sum 0.0
    foreach value [dict values $values($node)] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}
proc total {node} {
    return [summed coupled $node]
}
proc conductance {node} {
    return [summed adjacent $node]
}
proc forget {node} {
    global adjacent coupled
    unset adjacent($node) coupled($node)
}

# Merge node b into node a, as a short
proc merge {a b} {
    global adjacent coupled parent terminal protected
    foreach {next siemens} $adjacent($b) {
        disconnect $b $next
        connect $a $next $siemens
    }
    foreach {next farad} $coupled($b) {
        dict unset coupled($next) $b
        couple $a $next $farad
    }
    if {[dict exists $terminal $b]} {
        dict set terminal $a 1
        dict unset terminal $b
    }
    set parent($b) $a
    forget $b
}

# Join every pair of a removed node's neighbours by the product of their
# admittances over the node's total (star-mesh transform)
proc star_mesh {command neighbours sum} {
    set names [dict keys $neighbours]
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $names $i]
        set weight [dict get $neighbours $a]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $names $j]
            $command $a $b [expr {$weight * [dict get $neighbours $b] / $sum}]
        }
    }
}

# Eliminate an internal node exactly, handing its capacitance to its
# neighbours in proportion to their conductance, or to the strongest of them
# where there are more than two, to avoid filling in couplings
proc eliminate {node} {
    global adjacent coupled
    set neighbours $adjacent($node)
    set sum [conductance $node]
    set names [dict keys $neighbours]
    set count [llength $names]
    star_mesh connect $neighbours $sum
    foreach name $names {
        disconnect $node $name
    }
    set strongest [lindex [lsort -stride 2 -index 1 -real -decreasing $neighbours] 0]
    foreach {other farad} $coupled($node) {
        dict unset coupled($other) $node
        if {$count > 2} {
            couple $strongest $other $farad
            continue
        }
        foreach name $names {
            couple $name $other [expr {$farad * [dict get $neighbours $name] / $sum}]
        }
    }
    forget $node
}

# Eliminate a node that has capacitance alone (an exact capacitive divider)
proc dissolve {node} {
    global coupled
    set neighbours $coupled($node)
    set sum [total $node]
    star_mesh couple $neighbours $sum
    foreach name [dict keys $neighbours] {
        dict unset coupled($name) $node
    }
    forget $node
}

# Collapse clusters joined by less than the short limit
proc collapse {} {
    global adjacent protected short
    set count 0
    foreach node [array names adjacent] {
        if {![info exists adjacent($node)]} {
            continue
        }
        foreach {next siemens} $adjacent($node) {
            if {$siemens <= 1.0 / $short || ![info exists adjacent($next)]} {
                continue
            }
            set keep_node [dict exists $protected $node]
            set keep_next [dict exists $protected $next]
            if {$keep_node && $keep_next} {
                continue
            }
            if {$keep_next} {
                merge $next $node
                incr count
                break
            }
            merge $node $next
            incr count
        }
    }
    return $count
}

# Count the resistors that eliminating a node would add
proc fill {node} {
    global adjacent
    set names [dict keys $adjacent($node)]
    set count 0
    foreach a $names {
        foreach b $names {
            if {[string compare $a $b] < 0 && ![dict exists $adjacent($a) $b]} {
                incr count
            }
        }
    }
    return $count
}

# Eliminate the quiet internal nodes, fewest neighbours first, where the
# resistor count does not grow
proc reduce_pass {} {
    global adjacent degree tau
    set count 0
    for {set limit 0} {$limit <= $degree} {incr limit} {
        foreach node [array names adjacent] {
            if {![info exists adjacent($node)] || ![internal $node]} {
                continue
            }
            set size [dict size $adjacent($node)]
            if {$size > $limit} {
                continue
            }
            if {$size == 0} {
                dissolve $node
            } elseif {[total $node] <= $tau * [conductance $node] && [fill $node] <= $size} {
                eliminate $node
            } else {
                continue
            }
            incr count
        }
    }
    return $count
}

# Solve for the unknown nodes by conjugate gradients, every other node at 0 V
proc solve {unknown inject} {
    global adjacent
    set count 0
    foreach node $unknown {
        set index($node) $count
        incr count
    }
    set diagonal {}
    set rows {}
    set right {}
    foreach node $unknown {
        set sum 0.0
        set row {}
        set current [expr {[dict exists $inject $node] ? [dict get $inject $node] : 0.0}]
        foreach {next siemens} $adjacent($node) {
            set sum [expr {$sum + $siemens}]
            if {[info exists index($next)]} {
                lappend row $index($next) $siemens
            }
        }
        lappend diagonal $sum
        lappend rows $row
        lappend right $current
    }
    set x [lrepeat $count 0.0]
    set residual $right
    set z [lmap r $residual d $diagonal {expr {$r / $d}}]
    set direction $z
    set rz 0.0
    set start 0.0
    foreach r $residual zi $z {
        set rz [expr {$rz + $r * $zi}]
        set start [expr {$start + $r * $r}]
    }
    for {set step 0} {$step < 20 * $count + 100 && $start > 0} {incr step} {
        set product {}
        foreach p $direction d $diagonal row $rows {
            set sum [expr {$d * $p}]
            foreach {j siemens} $row {
                set sum [expr {$sum - $siemens * [lindex $direction $j]}]
            }
            lappend product $sum
        }
        set pq 0.0
        foreach p $direction q $product {
            set pq [expr {$pq + $p * $q}]
        }
        set alpha [expr {$rz / $pq}]
        set x [lmap xi $x p $direction {expr {$xi + $alpha * $p}}]
        set residual [lmap r $residual q $product {expr {$r - $alpha * $q}}]
        set norm 0.0
        foreach r $residual {
            set norm [expr {$norm + $r * $r}]
        }
        if {$norm < 1e-24 * $start} {
            break
        }
        set z [lmap r $residual d $diagonal {expr {$r / $d}}]
        set next_rz 0.0
        foreach r $residual zi $z {
            set next_rz [expr {$next_rz + $r * $zi}]
        }
        set beta [expr {$next_rz / $rz}]
        set rz $next_rz
        set direction [lmap zi $z p $direction {expr {$zi + $beta * $p}}]
    }
    set result [dict create]
    foreach node $unknown xi $x {
        dict set result $node $xi
    }
    return $result
}

# Potential of each terminal of a device's fingers on one net, for the given
# finger currents, with the net's sinks held at 0 V
proc potentials {inject sinks} {
    global adjacent
    set net [root [lindex [dict keys $inject] 0]]
    set unknown {}
    foreach node [array names adjacent] {
        if {[root $node] eq $net && $node ni $sinks} {
            lappend unknown $node
        }
    }
    return [solve $unknown $inject]
}

# Potential of a node, 0 V where the solve held it
proc level {levels node} {
    if {[dict exists $levels $node]} {
        return [dict get $levels $node]
    }
    return 0.0
}

# Group the terminal nodes that a set of clusters joins on one position,
# where clusters sharing a node join through it
proc terminal_sets {clusters position} {
    set owner [dict create]
    set sets [dict create]
    set count 0
    foreach cluster $clusters {
        set nodes [lsort -unique [lmap finger $cluster {find [lindex $finger $position]}]]
        set ids [lsort -unique [lmap node $nodes {
            if {![dict exists $owner $node]} {
                continue
            }
            dict get $owner $node
        }]]
        foreach id $ids {
            lappend nodes {*}[dict get $sets $id]
            dict unset sets $id
        }
        set nodes [lsort -unique $nodes]
        incr count
        dict set sets $count $nodes
        foreach node $nodes {
            dict set owner $node $count
        }
    }
    return [dict values $sets]
}

# Bound the resistance that joining each set removes from a net
# Every set is moved to its current-weighted mean potential, which keeps the
# sum of current times potential, so by the Dirichlet principle the net's
# resistance falls by no more than the energy of that move in the resistors
# around the moved nodes.
proc removal_bound {sets levels inject} {
    global adjacent
    set shift [dict create]
    foreach nodes $sets {
        if {[llength $nodes] < 2} {
            continue
        }
        set weight 0.0
        set sum 0.0
        foreach node $nodes {
            set current [dict get $inject $node]
            set weight [expr {$weight + $current}]
            set sum [expr {$sum + $current * [level $levels $node]}]
        }
        set mean [expr {$sum / $weight}]
        foreach node $nodes {
            dict set shift $node [expr {$mean - [level $levels $node]}]
        }
    }
    set bound 0.0
    dict for {node delta} $shift {
        foreach {next siemens} $adjacent($node) {
            if {[dict exists $shift $next]} {
                set bound [expr {$bound + 0.5 * $siemens * ($delta - [dict get $shift $next]) ** 2}]
            } else {
                set bound [expr {$bound + $siemens * $delta ** 2}]
            }
        }
    }
    return $bound
}

# Join the fingers of each device in clusters
# Fingers of one device (same model and size on the same nets) are grouped by
# the potentials of their terminals under equal finger currents, in steps of
# the spread limit for drain and source and of the control limit for gate and
# bulk. Each cluster's drain and source terminals are joined, and its gates
# and bulks are moved to one node each without a short. Joining every finger
# of a device would short the wiring between them, which on a resistive spine
# drops as much as the fingers themselves, so the step of the drain and
# source nets is halved until the bound on the resistance removed from that
# net is within the share of the net's own resistance. A net's current leaves
# at its port, or else at the channel terminals of other devices, or, on a
# gate line, at its bias resistor.
set joined 0
set clusters 0
set largest_share 0.0
set relocated [dict create]
if {$fingers_joined} {
    set groups [dict create]
    set finger_names [dict create]
    set channel [dict create]
    set feed [dict create]
    foreach device $devices {
        lassign $device name nodes model parameters
        if {![string match "sg13_*mos" $model] || [llength $nodes] != 4} {
            foreach node $nodes {
                if {[lsearch -exact $bias $model] < 0} {
                    dict set channel $node 1
                }
                dict set feed $node 1
            }
            continue
        }
        lassign $nodes drain gate source bulk
        dict set channel $drain 1
        dict set channel $source 1
        if {[root $drain] eq [root $source]} {
            continue
        }
        set order {0 1 2 3}
        if {[string compare [root $drain] [root $source]] > 0} {
            set order {2 1 0 3}
        }
        set key [list $model [dict remove $parameters ad as pd ps m] \
            {*}[lmap index $order {root [lindex $nodes $index]}]]
        dict lappend groups $key [lmap index $order {lindex $nodes $index}]
        dict lappend finger_names $key $name
    }

    dict for {key fingers_of} $groups {
        # Solve each terminal net for one ampere shared by the fingers
        set solved [dict create]
        foreach position {0 1 2 3} {
            set weights [dict create]
            foreach finger $fingers_of {
                accumulate weights [find [lindex $finger $position]] [expr {1.0 / [llength $fingers_of]}]
            }
            if {[dict size $weights] < 2} {
                continue
            }
            set net [lindex $key [expr {$position + 2}]]
            set sinks {}
            set feeds {}
            foreach node [array names adjacent] {
                if {[root $node] ne $net || [dict exists $weights $node]} {
                    continue
                }
                if {$net in $ports ? $node eq $net : [dict exists $channel $node]} {
                    lappend sinks $node
                }
                if {[dict exists $feed $node]} {
                    lappend feeds $node
                }
            }
            if {![llength $sinks]} {
                set sinks $feeds
            }
            if {![llength $sinks]} {
                continue
            }
            set levels [potentials $weights $sinks]
            set own 0.0
            dict for {node current} $weights {
                set own [expr {$own + $current * [level $levels $node]}]
            }
            dict set solved $position [list $levels $weights $own]
        }

        # Place each finger by its terminals' potentials, halving the step
        # of every net that loses more than its share
        set scales {1.0 1.0 1.0 1.0}
        for {set halving 0} {$halving <= 240} {incr halving} {
            set place [lrepeat [llength $fingers_of] {}]
            dict for {position entry} $solved {
                set levels [lindex $entry 0]
                set limit [expr {[lindex $scales $position] * ($position % 2 ? $control : $spread)}]
                set place [lmap spot $place finger $fingers_of {
                    concat $spot [expr {round([level $levels [find [lindex $finger $position]]] / $limit)}]
                }]
            }
            set members [dict create]
            set member_names [dict create]
            foreach spot $place finger $fingers_of name [dict get $finger_names $key] {
                dict lappend members $spot $finger
                dict lappend member_names $spot $name
            }
            set worst 0.0
            set over {}
            dict for {position entry} $solved {
                lassign $entry levels weights own
                if {$own <= 0 || $position % 2} {
                    continue
                }
                set bound [removal_bound [terminal_sets [dict values $members] $position] $levels $weights]
                set worst [expr {max($worst, $bound / $own)}]
                if {$bound > $share * $own} {
                    lappend over $position
                }
            }
            if {$worst <= $share} {
                break
            }
            foreach position $over {
                lset scales $position [expr {[lindex $scales $position] / 2}]
            }
        }

        # Keep every finger apart where no step was small enough
        if {$worst > $share} {
            set members [dict create]
            set member_names [dict create]
            set index 0
            foreach finger $fingers_of name [dict get $finger_names $key] {
                incr index
                dict set members $index [list $finger]
                dict set member_names $index [list $name]
            }
            set worst 0.0
        }
        set largest_share [expr {max($largest_share, $worst)}]

        # Join each cluster's terminals
        incr clusters [dict size $members]
        dict for {spot cluster} $members {
            foreach position {0 1 2 3} {
                set nodes [lsort -unique [lmap finger $cluster {find [lindex $finger $position]}]]

                # Move gate and bulk to the node nearest the cluster's mean
                # potential, without a short, because joining bulk nodes
                # would short the vss wiring that carries the lower devices'
                # source current
                if {$position % 2} {
                    set keeper [lindex $nodes 0]
                    if {[dict exists $solved $position]} {
                        set levels [lindex [dict get $solved $position] 0]
                        set mean 0.0
                        foreach node $nodes {
                            set mean [expr {$mean + [level $levels $node] / [llength $nodes]}]
                        }
                        set nearest 1e30
                        foreach node $nodes {
                            set distance [expr {abs([level $levels $node] - $mean)}]
                            if {$distance < $nearest} {
                                set nearest $distance
                                set keeper $node
                            }
                        }
                    }
                    foreach name [dict get $member_names $spot] {
                        dict set relocated $name $position $keeper
                    }
                    continue
                }
                set keeper [lindex $nodes 0]
                foreach node $nodes {
                    if {[dict exists $protected $node]} {
                        set keeper $node
                        break
                    }
                }
                foreach node $nodes {
                    set node [find $node]
                    if {$node ne $keeper && ![dict exists $protected $node]} {
                        merge $keeper $node
                        incr joined
                    }
                }
            }
        }
    }
}

# Gate and bulk nodes that no finger uses any more are free to go
proc moved {name nodes} {
    global relocated
    if {[dict exists $relocated $name]} {
        dict for {position keeper} [dict get $relocated $name] {
            lset nodes $position $keeper
        }
    }
    return $nodes
}
set terminal [dict create]
foreach device $devices {
    lassign $device name nodes
    foreach node [moved $name $nodes] {
        dict set terminal [find $node] 1
    }
}

set collapsed 0
set eliminated 0
while 1 {
    set merged [collapse]
    set removed [reduce_pass]
    incr collapsed $merged
    incr eliminated $removed
    if {!$merged && !$removed} {
        break
    }
}

# Prune resistors far weaker than every other path at both ends
set pruned 0
foreach node [array names adjacent] {
    if {![info exists adjacent($node)]} {
        continue
    }
    set here [conductance $node]
    foreach {next siemens} $adjacent($node) {
        if {$siemens < $prune * $here && $siemens < $prune * [conductance $next]} {
            disconnect $node $next
            incr pruned
        }
    }
}

# Merge MOS fingers on identical terminals
# Each finger is turned to the orientation of its sorted drain and source
# before its areas are summed, so the averages stay those of one finger.
set groups [dict create]
set others {}
set fingers 0
foreach device $devices {
    lassign $device name nodes model parameters
    set nodes [lmap node [moved $name $nodes] {find $node}]
    if {![string match "sg13_*mos" $model] || [llength $nodes] != 4} {
        lappend others [list $name $nodes $model $parameters]
        continue
    }
    foreach key {ad as pd ps} {
        if {![dict exists $parameters $key]} {
            fail "$name has no $key"
        }
    }
    lassign $nodes drain gate source bulk
    lassign [lsort [list $drain $source]] low high
    if {[catch {lmap key {ad as pd ps} {value [dict get $parameters $key]}} areas]} {
        fail "unparsed area on $name"
    }
    if {$drain ne $low} {
        set areas [list [lindex $areas 1] [lindex $areas 0] [lindex $areas 3] [lindex $areas 2]]
    }
    set copies 1
    if {[dict exists $parameters m]} {
        if {[catch {value [dict get $parameters m]} copies]} {
            fail "unparsed m on $name"
        }
    }
    set rest [dict remove $parameters ad as pd ps m]
    set key [list $low $gate $high $bulk $model $rest]
    if {![dict exists $groups $key]} {
        dict set groups $key [list $name 0 {0 0 0 0}]
    }
    lassign [dict get $groups $key] first count sums
    set sums [lmap sum $sums area $areas {expr {$sum + $area * $copies}}]
    dict set groups $key [list $first [expr {$count + $copies}] $sums]
    incr fingers
}
set output_devices {}
dict for {key group} $groups {
    lassign $key low gate high bulk model rest
    lassign $group name count sums
    lassign [lmap sum $sums {expr {$sum / $count}}] ad as pd ps
    set line [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g" \
        $name $low $gate $high $bulk $model $ad $pd $as $ps]
    dict for {parameter setting} $rest {
        append line " $parameter=$setting"
    }
    if {$count != 1} {
        append line [format " m=%.10g" $count]
    }
    lappend output_devices $line
}
foreach device $others {
    lassign $device name nodes model parameters
    set line "$name [join $nodes] $model"
    dict for {parameter setting} $parameters {
        append line " $parameter=$setting"
    }
    lappend output_devices $line
}

# Write resistors once, and ground the smallest couplings half at each end
set ground_node [expr {$ground in $ports ? $ground : 0}]
set output_resistors {}
set index 0
foreach node [lsort [array names adjacent]] {
    foreach {next siemens} $adjacent($node) {
        if {[string compare $node $next] < 0} {
            lappend output_resistors [format "R%d %s %s %.8g wiring" $index $node $next [expr {1.0 / $siemens}]]
            incr index
        }
    }
}
set sums [dict create]
proc gather {a b farad} {
    global sums
    accumulate sums [lsort [list $a $b]] $farad
}
# The coupling limit holds for the sum between two nets over all their pieces
set between [dict create]
foreach node [array names coupled] {
    foreach {next farad} $coupled($node) {
        if {[string compare $node $next] < 0} {
            accumulate between [lsort [list [root $node] [root $next]]] $farad
        }
    }
}
set grounded_count 0
set grounded_farad 0.0
foreach node [lsort [array names coupled]] {
    foreach {next farad} $coupled($node) {
        if {[string compare $node $next] >= 0} {
            continue
        }
        set pair [dict get $between [lsort [list [root $node] [root $next]]]]
        if {$pair < $coupling && ![grounded $node] && ![grounded $next]} {
            gather $node $ground_node [expr {$farad / 2}]
            gather $next $ground_node [expr {$farad / 2}]
            incr grounded_count
            set grounded_farad [expr {$grounded_farad + $farad}]
        } else {
            gather $node $next $farad
        }
    }
}
set output_capacitors {}
set index 0
dict for {key farad} $sums {
    lappend output_capacitors [format "C%d %s %s %.8g" $index {*}$key $farad]
    incr index
}

set file [open $target w]
puts $file "* $subckt, reduced from [file tail $netlist] by layout/reduce.tcl"
puts $file $header
puts $file ".model $wiring_model"
lappend output_resistors {*}[plate_points $others $ports]
puts $file [join [concat $output_devices $output_resistors $output_capacitors] "\n"]
puts $file ".ends $subckt"
close $file

# Summary
set nodes_after [dict create]
foreach line [concat $output_resistors $output_capacitors] {
    dict set nodes_after [lindex $line 1] 1
    dict set nodes_after [lindex $line 2] 1
}
foreach line $output_devices {
    set words [split $line]
    set split [lsearch -glob $words "*=*"]
    if {$split < 0} {
        set split [llength $words]
    }
    foreach node [lrange $words 1 [expr {$split - 2}]] {
        dict set nodes_after $node 1
    }
}
set elements_after [expr {[llength $output_devices] + [llength $output_resistors] + [llength $output_capacitors]}]
puts [format "reduce: %s, %d elements and %d nodes to %d and %d (%d resistors, %d capacitors,\
    %d devices for %d fingers; %d ties dropped, %d kept, %d joined at fingers in %d clusters, %d merged, %d eliminated, %d pruned,\
    %d couplings of %.2f fF to %s; joining removes at most %.3g %% of a net's resistance)" \
    [file tail $netlist] $elements_before $nodes_before $elements_after [dict size $nodes_after] \
    [llength $output_resistors] [llength $output_capacitors] [llength $output_devices] $fingers \
    $dropped $restored $joined $clusters $collapsed $eliminated $pruned $grounded_count [expr {$grounded_farad * 1e15}] $ground_node \
    [expr {$largest_share * 100}]]
