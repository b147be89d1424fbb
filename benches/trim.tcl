# Trim sweep at 2.1 GHz
#
# The deck is the S-parameter deck of the sparams bench with its sweep cut to
# the one trim frequency, so both benches see the same circuit and drive.

set root [pwd]
set dir $env(SIGNOFF_DIR)

# Build the deck from the sparams bench, with its state sweep inlined
proc slurp {path} {
    set source [open $path]
    set text [read $source]
    close $source
    return $text
}
set template [slurp benches/sparams.sp]
set states [slurp benches/sparams_states.spice]
set include {.include $ROOT/benches/sparams_states.spice}
set sweep "sp lin 13 1.8G 2.4G"
if {[string first $include $template] < 0} {
    puts stderr "trim: benches/sparams.sp does not include benches/sparams_states.spice"
    exit 1
}
if {[string first $sweep $states] < 0} {
    puts stderr "trim: the sweep line '$sweep' is missing from benches/sparams_states.spice"
    exit 1
}
set template [string map [list $include [string map [list $sweep "sp lin 1 2.1G 2.1G"] $states]] $template]
set template [string map [list {$ROOT} $root] $template]
set title_end [string first "\n" $template]
set deck [string range $template 0 $title_end]
append deck ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
append deck [string range $template [expr {$title_end + 1}] end]
set file [open [file join $dir trim.sp] w]
puts -nonewline $file $deck
close $file

# Run the 256 states
# ngspice frees and again takes large blocks of memory around every analysis,
# and glibc handed them back to the kernel each time, so every state paid for
# freshly zeroed pages. Keeping them in the process halves the sweep's time
# and leaves every state file the same (doc/failures.rst, F-33).
set env(MALLOC_MMAP_THRESHOLD_) 268435456
set env(MALLOC_TRIM_THRESHOLD_) 268435456
puts "trim: simulating 256 bank states at 2.1 GHz in $dir"
cd $dir
if {[catch {exec ngspice -b trim.sp > trim.log 2>@1} message]} {
    puts stderr "trim: ngspice failed: $message (see $dir/trim.log)"
    exit 1
}

# Every state must have converged
set file [open trim.log]
set log_text [read $file]
close $file
set missing {}
for {set word 0} {$word < 256} {incr word} {
    if {![file exists [format state_%03d.s2p $word]]} {
        lappend missing $word
    }
}
set reported [regexp -all -inline -line {^.*(?:Error|error:).*$} $log_text]
if {[llength $reported] || [llength $missing]} {
    puts stderr "trim: [llength $missing] states have no S-parameters; ngspice reported: [lindex $reported 0] (see $dir/trim.log)"
    exit 1
}

if {[regexp -line {^Total iterations = ([0-9]+)} $log_text -> iterations]} {
    set stepped [regexp -all -line {^Note: Starting (?:dynamic gmin|source) stepping} $log_text]
    puts "note: $iterations Newton iterations over the 257 operating points; $stepped stepping runs (gmin or source)"
} else {
    puts stderr "trim: no iteration count in trim.log"
    exit 1
}

# Search the table and print the steps
cd $root
if {[catch {exec [file join $root build venv bin python] -m vernier_rf.trim $dir 2>@1} output]} {
    puts stderr "trim: search failed: $output"
    exit 1
}
puts $output
