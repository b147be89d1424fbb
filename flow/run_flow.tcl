# Stock flow runner

proc fail {message} {
  puts stderr "error: $message"
  exit 1
}

# Return the CPU seconds of every child waited for so far
proc child_cpu_seconds {} {
  set handle [open /proc/[pid]/stat]
  set stat [read $handle]
  close $handle
  set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
  return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# Return the flow's make command for a work folder
proc flow_command {work} {
  global env
  foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
      fail "$name is not set"
    }
  }
  set cores 2
  if {[info exists env(MAP_FLOW_CORES)]} {
    set cores $env(MAP_FLOW_CORES)
  }
  return [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file normalize flow/config.mk] \
    WORK_HOME=$work NUM_CORES=$cores]
}

# Run make targets of the flow, logging to the work folder
proc run_flow {work targets} {
  file mkdir $work
  set log [file join $work flow.log]
  set start [clock seconds]
  puts "running the flow: [join $targets { }] (log $log)"
  flush stdout
  if {[catch {exec {*}[flow_command $work] {*}$targets >>& $log} message]} {
    puts [exec tail -n 30 $log]
    fail "the flow stopped in [join $targets { }]: [lindex [split $message \n] end]"
  }
  puts "flow done in [expr {[clock seconds] - $start}] s"
  flush stdout
}

# Return the flow's results folder for a work folder
proc results_dir {work} {
  return [file join $work results ihp-sg13g2 vernier_map base]
}

# Return the work folder of the map that make map routed, or stop
proc routed_map {} {
  set work [file normalize build/flow]
  foreach name {5_route.odb 6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join [results_dir $work] $name]]} {
      fail "$name of the routed map is missing from [results_dir $work]; make map builds it"
    }
  }
  return $work
}

# Run an OpenROAD script on one thread with extra environment, and return its output
proc run_openroad {script log settings} {
  global env
  foreach {name value} $settings {
    set env($name) $value
  }
  if {[catch {exec openroad -exit -no_init -no_splash -threads 1 $script >& $log} message]} {
    puts [exec tail -n 30 $log]
    fail "openroad stopped in [file tail $script]: [lindex [split $message \n] end]"
  }
  set handle [open $log]
  set text [read $handle]
  close $handle
  return $text
}

# Read one number printed after a key, or stop
proc read_number {text key source} {
  if {![regexp -line "^$key\\s+(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
    fail "$key not found in $source"
  }
  return $value
}
