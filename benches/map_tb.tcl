# Calibration map bench around the model

set root [pwd]
set dir [file normalize $env(SIGNOFF_DIR)]
set python [file join $root build venv bin python]

proc stop {message} {
    puts stderr "map_tb: $message"
    exit 1
}

# Run a tool, keep its output in a log, and stop if it fails
proc run {name log args} {
    puts "map_tb: $name"
    set status [catch {exec {*}$args 2>@1} output]
    set file [open $log w]
    puts $file $output
    close $file
    if {$status} {
        set lines [split [string trim $output] \n]
        set first [lsearch -inline -regexp $lines {(?i)error|fatal|sorry}]
        if {$first eq ""} {
            set first [lindex $lines end]
        }
        stop "$name failed: [string trim $first] (see $log)"
    }
    return $output
}

# Stop on an error or warning that a simulation printed and survived
proc refuse_reports {output log} {
    if {[regexp -line {^(?:ERROR|FATAL|WARNING|error|warning).*$} $output line]} {
        stop "the simulation reported: $line (see $log)"
    }
}

# Check the sources
set rtl [file join $root rtl vernier_map.sv]
set bench [file join $root tb map_tb.sv]
set model [file join $root model vernier_model.sv]
foreach path [list $rtl $bench $model $python] {
    if {![file exists $path]} {
        stop "[file tail $path] is missing ($path)"
    }
}

# Make the model's parameters from block runs at this corner
source [file join $root benches model_blocks.tcl]
if {[catch {model_parameters $root $dir $python} result]} {
    stop $result
}
lassign $result params reduction
set file [open [file join $dir model_params.log] w]
puts $file $reduction
close $file

# Sweep the model over every bank word at 2.1 GHz
cd $dir
run "compiling the model sweep" [file join $dir compile_sweep.log] \
    iverilog -g2012 -s model_sweep -o model_sweep.vvp $bench $model
set phases [file join $dir model_phases.txt]
set output [run "sweeping 256 bank words through the model" [file join $dir model_sweep.log] \
    vvp -n model_sweep.vvp +model_params=$params +sweep_out=$phases]
refuse_reports $output [file join $dir model_sweep.log]

# Search the trim table as production does
# The model's phase_deg is already a lag in [0, 360), so each word's lag is
# taken relative to bank word 0 and kept within half a turn of it.
set search {
import sys
import numpy as np
from vernier_rf.trim import largest_step, linear_map, search_table, write_hex
words, phases = np.loadtxt(sys.argv[1], unpack=True)
if len(words) != 256 or not np.array_equal(words, np.arange(256)) or not np.all(np.isfinite(phases)):
    sys.exit(f"{sys.argv[1]}: expected the finite phases of bank words 0 to 255")
lags = np.mod(phases - phases[0] + 180.0, 360.0) - 180.0
table, step = search_table(lags)
write_hex(sys.argv[2], table)
print(f"map_tb: trim table from the model, largest step {step:.4f} deg, reset table {largest_step(lags[linear_map()]):.4f} deg")
}
set table [file join $dir trim_table.hex]
cd $root
puts [run "searching the trim table" [file join $dir trim_search.log] $python -c $search $phases $table]

# Run the map bench
cd $dir
run "compiling the map bench" [file join $dir compile_bench.log] \
    iverilog -g2012 -s map_tb -o map_tb.vvp $rtl $bench $model
set output [run "running the map bench" [file join $dir map_tb.log] \
    vvp -n map_tb.vvp +model_params=$params +trim_table=$table]
refuse_reports $output [file join $dir map_tb.log]

# Check that each figure was printed once, then print the bench's lines
foreach figure {failures unknown_outputs} {
    set count [llength [regexp -all -inline -line "^$figure = \\d+\$" $output]]
    if {$count != 1} {
        stop "the bench printed $count lines of $figure (see $dir/map_tb.log)"
    }
}
foreach line [split $output \n] {
    if {[regexp {^\s*\w+\s*=} $line] && ![regexp {^(failures|unknown_outputs) = \d+$} $line]} {
        continue
    }
    puts $line
}
