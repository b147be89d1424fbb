# Real-number model against the transistors

set root [pwd]
set dir $env(SIGNOFF_DIR)
set python [file join $root build venv bin python]
set reference [file join $dir reference]
file mkdir $reference

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path]} {
        fail "[file tail $path] is missing (in [file dirname $path])"
    }
}

# Run the bank and coil blocks and reduce them to the model's parameters
source [file join $root benches model_blocks.tcl]
if {[catch {model_parameters $root $dir $python} result]} {
    fail $result
}
lassign $result parameters output
puts $output

# Run the transistor reference and its table through the trim bench
# The trim bench works in its own folder, so its state files stand alone.
puts "model: transistor reference in $reference"
set env(SIGNOFF_DIR) $reference
set status [catch {exec tclsh [file join $root benches trim.tcl] 2>@1} output]
set env(SIGNOFF_DIR) $dir
foreach line [split $output "\n"] {
    puts "reference: $line"
}
if {$status} {
    fail "the transistor reference failed"
}
set table [file join $reference trim_table.hex]
need $table

# Sweep the model over every bank word at 2.1 GHz, through the sweep that
# the map bench uses (tb/map_tb.sv, model_sweep)
puts "model: sweeping the model over the 256 bank words"
set run [file join $dir model_sweep.txt]
if {[catch {
    set image [model_sweep_compile $root $dir]
    model_sweep_run $image $parameters 2.1e9 $run [file join $dir model_sweep.log]
} message]} {
    fail $message
}

# Compare the model with the transistors along the table
if {[catch {exec $python -m vernier_rf.model compare $reference $run 2>@1} output]} {
    fail "comparison failed: $output"
}
puts $output
