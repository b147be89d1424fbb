# Model record at one corner or mismatch sample
#
# The real-number model, with its parameters from block runs at this corner
# or sample, swept over the 256 bank words at 1.8, 2.1 and 2.4 GHz; the trim
# table is searched at 2.1 GHz and held at all three. make model_records runs
# it through records/model.toml; no row of the sign-off reads it.

set root [pwd]
set dir [file normalize $env(SIGNOFF_DIR)]
set python [file join $root build venv bin python]

proc stop {message} {
    puts stderr "model_record: $message"
    exit 1
}

source [file join $root benches model_blocks.tcl]
if {[catch {
    lassign [model_parameters $root $dir $python] params reduction
    set image [model_sweep_compile $root $dir]
    foreach {suffix hertz} {1g8 1.8e9 2g1 2.1e9 2g4 2.4e9} {
        model_sweep_run $image $params $hertz [file join $dir model_phases_$suffix.txt] \
            [file join $dir model_sweep_$suffix.log]
    }
} message]} {
    stop $message
}

# Search the table at 2.1 GHz and take the largest step at each frequency
if {[catch {exec $python -m vernier_rf.records run $dir 2>@1} output]} {
    stop "the table search failed: $output"
}
puts $output
