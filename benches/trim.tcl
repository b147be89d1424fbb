# Trim sweep at 2.1 GHz
#
# The deck is the S-parameter deck of the sparams bench with its sweep cut to
# the one trim frequency, so both benches see the same circuit and drive.

set root [pwd]
set dir $env(SIGNOFF_DIR)

# Build the deck from the sparams bench
set source [open benches/sparams.sp]
set template [read $source]
close $source
set sweep "sp lin 13 1.8G 2.4G"
if {[string first $sweep $template] < 0} {
    puts stderr "trim: the sweep line '$sweep' is missing from benches/sparams.sp"
    exit 1
}
set template [string map [list $sweep "sp lin 1 2.1G 2.1G" {$ROOT} $root] $template]
set title_end [string first "\n" $template]
set deck [string range $template 0 $title_end]
append deck ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
append deck [string range $template [expr {$title_end + 1}] end]
set file [open [file join $dir trim.sp] w]
puts -nonewline $file $deck
close $file

# Run the 256 states
puts "trim: simulating 256 bank states at 2.1 GHz in $dir"
cd $dir
if {[catch {exec ngspice -b trim.sp > trim.log 2>@1} message]} {
    puts stderr "trim: ngspice failed: $message (see $dir/trim.log)"
    exit 1
}

# Find the states whose operating point failed
proc errors {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return [regexp -all -inline -line {^.*(?:Error|error:).*$} $text]
}
set missing {}
for {set word 0} {$word < 256} {incr word} {
    if {![file exists [format state_%03d.s2p $word]]} {
        lappend missing $word
    }
}
set reported [errors trim.log]
if {[llength $reported] && ![llength $missing]} {
    puts stderr "trim: ngspice reported: [lindex $reported 0] (see $dir/trim.log)"
    exit 1
}

# Run each failed state again from a guess of every shifter node
# Gmin and source stepping can both fail on one state of a mismatch sample.
# Node sets for the word's levels let it converge directly, but ngspice reads
# them only when it parses, so each such state gets a deck of its own.
set levels {
    db {vdd 0}  cb {0 vdd}  x {vddh 0}  xb {0 vddh}  y1 {0 vddh}
    pull_up {vddh 0}  pull_up_stack {0 0}  pull_down {vddh 0}
    pull_down_stack {vddh vddh}  up_on {0 vddh}  down_off {0 vddh}
}
proc level {name} {
    return [expr {$name eq "0" ? "0" : "\{$name\}"}]
}
# Replace a line of the deck, refusing one that is not there
proc replace {text from to} {
    if {[string first $from $text] < 0} {
        puts stderr "trim: '[string trim $from]' is missing from the deck"
        exit 1
    }
    return [string map [list $from $to] $text]
}
if {[llength $missing] > 8} {
    puts stderr "trim: [llength $missing] states failed, too many to run again (see $dir/trim.log)"
    exit 1
}
foreach word $missing {
    puts "trim: state $word failed ([lindex $reported 0]), running it again from a guess of its nodes"
    set single $deck
    set guess ""
    for {set bit 0} {$bit < 8} {incr bit} {
        set on [expr {($word >> $bit) & 1}]
        append guess ".nodeset"
        dict for {node pair} $levels {
            append guess " v(xdut.xshift$bit.$node)=[level [lindex $pair $on]]"
        }
        append guess " v(xdut.g$bit)=[level [lindex {0 vddh} $on]] v(xdut.c$bit)=[level [lindex {vdd 0} $on]]\n"
        set single [replace $single "vbit$bit n$bit 0 dc 0\n" "vbit$bit n$bit 0 dc [level [lindex {0 vdd} $on]]\n"]
    }
    set single [replace $single "let word = 0\n" "let word = $word\n"]
    set single [replace $single "while word < 256" "while word < [expr {$word + 1}]"]
    set single [replace $single ".control\n" "$guess.control\n"]
    # With the node sets the direct attempt converges, so it is not skipped
    set single [replace $single ".options noopiter " ".options "]
    set file [open trim_$word.sp w]
    puts -nonewline $file $single
    close $file
    if {[catch {exec ngspice -b trim_$word.sp > trim_$word.log 2>@1} message]} {
        puts stderr "trim: ngspice failed on state $word: $message (see $dir/trim_$word.log)"
        exit 1
    }
    set again [errors trim_$word.log]
    if {[llength $again] || ![file exists [format state_%03d.s2p $word]]} {
        puts stderr "trim: state $word failed again: [lindex $again 0] (see $dir/trim_$word.log)"
        exit 1
    }
}

# Search the table and print the steps
cd $root
if {[catch {exec [file join $root build venv bin python] -m vernier_rf.trim $dir 2>@1} output]} {
    puts stderr "trim: search failed: $output"
    exit 1
}
puts $output
