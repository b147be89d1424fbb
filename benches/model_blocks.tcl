# Model parameters from block runs

# Write a block deck with the corner's header and netlist after its title
proc model_block_deck {root blocks name} {
    global env
    set source [file join $root benches model_$name.sp]
    if {![file exists $source]} {
        error "[file tail $source] is missing"
    }
    set file [open $source]
    set template [read $file]
    close $file
    set title_end [string first "\n" $template]
    set deck [string range $template 0 $title_end]
    append deck ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append deck [string range $template [expr {$title_end + 1}] end]
    set file [open [file join $blocks $name.sp] w]
    puts -nonewline $file $deck
    close $file
}

# Run a block deck in its folder and refuse any error in its log
proc model_block_run {blocks name outputs} {
    set log [file join $blocks $name.log]
    puts "running the $name block for the model"
    set here [pwd]
    cd $blocks
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on the $name block: $message (see $log)"
    }
    set file [open $log]
    set text [read $file]
    close $file
    set reported [regexp -all -inline -line {^.*(?:Error|error:|Timestep too small).*$} $text]
    if {[llength $reported]} {
        error "the $name block reported: [lindex $reported 0] (see $log)"
    }
    foreach output $outputs {
        if {![file exists [file join $blocks $output]]} {
            error "the $name block wrote no $output (see $log)"
        }
    }
}

# Run the bank and coil blocks at this corner and reduce them
# Returns the parameter file and the reduction's messages. Every failure here
# raises a Tcl error, which the bench that sources this file reports.
proc model_parameters {root dir python} {
    set blocks [file join $dir blocks]
    file mkdir $blocks
    model_block_deck $root $blocks bank
    model_block_deck $root $blocks coil

    set bank_outputs {bank_off.s2p}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend bank_outputs bank_bit$bit.s2p
    }
    model_block_run $blocks bank $bank_outputs
    model_block_run $blocks coil {coil.s2p}

    set parameters [file join $dir model_params.txt]
    if {[catch {exec $python -m vernier_rf.model parameters $blocks $parameters 2>@1} output]} {
        error "parameter reduction failed: $output"
    }
    if {![file exists $parameters]} {
        error "no model parameters were written to $parameters"
    }
    return [list $parameters $output]
}

# Compile the model sweep of tb/map_tb.sv into a folder
proc model_sweep_compile {root dir} {
    set image [file join $dir model_sweep.vvp]
    set log [file join $dir compile_sweep.log]
    set status [catch {exec iverilog -g2012 -s model_sweep -o $image \
        [file join $root tb map_tb.sv] [file join $root model vernier_model.sv] 2>@1} output]
    set file [open $log w]
    puts $file $output
    close $file
    if {$status} {
        error "compiling the model sweep failed (see $log)"
    }
    return $image
}

# First error or warning line that a logic simulation printed and survived, or ""
proc printed_report {output} {
    if {[regexp -line {^(?:ERROR|FATAL|WARNING|error|warning).*$} $output line]} {
        return $line
    }
    return ""
}

# Sweep the model over every bank word at one frequency into a phase file
# An error, or a warning that the run printed and survived, raises an error.
# A phase file left from an earlier run is removed first, so it cannot stand
# in for one that this run failed to write.
proc model_sweep_run {image params hertz phases log} {
    file delete $phases
    set status [catch {exec vvp -n $image +model_params=$params +frequency=$hertz \
        +sweep_out=$phases 2>@1} output]
    set file [open $log w]
    puts $file $output
    close $file
    if {$status} {
        error "the model sweep at $hertz Hz failed (see $log)"
    }
    set line [printed_report $output]
    if {$line ne ""} {
        error "the model sweep at $hertz Hz reported: $line (see $log)"
    }
    if {![file exists $phases]} {
        error "the model sweep at $hertz Hz wrote no [file tail $phases] (see $log)"
    }
}
