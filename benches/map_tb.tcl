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
puts "map_tb: sweeping 256 bank words through the model"
set phases [file join $dir model_phases.txt]
if {[catch {
    set image [model_sweep_compile $root $dir]
    model_sweep_run $image $params 2.1e9 $phases [file join $dir model_sweep.log]
} message]} {
    stop $message
}

# Search the trim table as production does
set table [file join $dir trim_table.hex]
cd $root
set output [run "searching the trim table" [file join $dir trim_search.log] \
    $python -m vernier_rf.records table $phases $table]
puts "map_tb: $output"

# Run the map bench
cd $dir
run "compiling the map bench" [file join $dir compile_bench.log] \
    iverilog -g2012 -s map_tb -o map_tb.vvp $rtl $bench $model
set output [run "running the map bench" [file join $dir map_tb.log] \
    vvp -n map_tb.vvp +model_params=$params +trim_table=$table]
set line [printed_report $output]
if {$line ne ""} {
    stop "the simulation reported: $line (see [file join $dir map_tb.log])"
}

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
