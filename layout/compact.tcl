# Parallel fingers to one instance
#
# Magic extracts each finger of a multi-finger MOS as a device of its own, so
# the drawn banks hold about 20 times the instances of their schematics and
# every operating point of the vernier costs that much more. Fingers with the
# same gate, bulk, model and size between the same two nets are written here
# as one single-finger instance with m, with drain and source areas averaged
# after each finger is turned to one orientation. Resistors and capacitors
# pass through, except that a coupling capacitor under 0.1 fF between two
# nets other than vss goes to vss, half at each end: the few hundred of them
# hold a few fF in all, but their fill-in made each factorization of the
# vernier's matrix about ten times slower.

proc value {text} {
    set scale {T 1e12 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+0-9.eE]+)([TGMkmunpf]?)$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return $number
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/compact.tcl EXTRACTED.spice COMPACT.spice"
    exit 2
}
lassign $argv extracted target

set file [open $extracted]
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

# Collect the fingers of each device
set coupling_limit 0.1e-15
set grounded 0
set fingers 0
set grounded_farad 0.0
set kept {}
set groups [dict create]
set order {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]

    # Ground the smallest couplings
    if {[string match -nocase "c*" [lindex $words 0]] && [llength $words] == 4} {
        lassign $words name plus minus farad
        set farad [value $farad]
        if {$farad < $coupling_limit && $plus ne "vss" && $minus ne "vss"} {
            lappend kept [format "%sa %s vss %.6g" $name $plus [expr {$farad / 2}]]
            lappend kept [format "%sb %s vss %.6g" $name $minus [expr {$farad / 2}]]
            incr grounded
            set grounded_farad [expr {$grounded_farad + $farad}]
            continue
        }
    }
    if {![string match -nocase "x*" [lindex $words 0]]
            || ![string match "sg13_*mos" [lindex $words 5]]} {
        lappend kept $line
        continue
    }
    lassign $words name drain gate source bulk model
    set parameters [dict create]
    foreach pair [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $pair -> key setting]} {
            error "$extracted: unread parameter '$pair' on $name"
        }
        dict set parameters $key $setting
    }
    foreach key {ad as pd ps w l} {
        if {![dict exists $parameters $key]} {
            error "$extracted: $name has no $key"
        }
    }

    # Turn every finger to the orientation of its sorted net pair
    lassign [lsort [list $drain $source]] first second
    set areas [list [value [dict get $parameters ad]] [value [dict get $parameters as]] \
        [value [dict get $parameters pd]] [value [dict get $parameters ps]]]
    if {$drain ne $first} {
        set areas [list [lindex $areas 1] [lindex $areas 0] [lindex $areas 3] [lindex $areas 2]]
    }
    set rest [dict remove $parameters ad as pd ps]
    set key [list $first $gate $second $bulk $model $rest]
    if {![dict exists $groups $key]} {
        dict set groups $key [list $name 0 {0 0 0 0}]
        lappend order $key
    }
    incr fingers
    lassign [dict get $groups $key] first_name count sums
    set sums [lmap sum $sums area $areas {expr {$sum + $area}}]
    dict set groups $key [list $first_name [incr count] $sums]
}

# Write one instance for each group, just before .ends
set devices {}
foreach key $order {
    lassign $key first gate second bulk model rest
    lassign [dict get $groups $key] name count sums
    lassign [lmap sum $sums {expr {$sum / $count}}] ad as pd ps
    set line [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g" \
        $name $first $gate $second $bulk $model $ad $pd $as $ps]
    dict for {parameter setting} $rest {
        append line " $parameter=$setting"
    }
    lappend devices "$line m=$count"
}
set end [lsearch -regexp $kept {^\.ends}]
if {$end < 0} {
    error "$extracted: no .ends line"
}
set output [concat [lrange $kept 0 [expr {$end - 1}]] $devices [lrange $kept $end end]]

set file [open $target w]
puts $file "* [file tail $extracted], parallel fingers merged by layout/compact.tcl"
puts -nonewline $file [join $output "\n"]
close $file
puts [format "compact: %s, %d instances for %d fingers, %d couplings (%.2f fF) to vss" $extracted \
    [llength $devices] $fingers $grounded [expr {$grounded_farad * 1e15}]]
