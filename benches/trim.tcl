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
set log [open trim.log]
set text [read $log]
close $log
if {[regexp -line {^.*(Error|error:).*$} $text line]} {
    puts stderr "trim: ngspice reported: $line (see $dir/trim.log)"
    exit 1
}

# Search the table and print the steps
cd $root
if {[catch {exec [file join $root build venv bin python] -m vernier_rf.trim $dir 2>@1} output]} {
    puts stderr "trim: search failed: $output"
    exit 1
}
puts $output
