set root [file dirname [file dirname [file normalize [info script]]]]
set design rf_ctrl
set expected_modes mission
if {[llength $argv] > 0} {
  set design [lindex $argv 0]
}
if {[llength $argv] > 1} {
  set expected_modes [lrange $argv 1 end]
}
set flow_dir $root/flow/$design
set work $root/build/flow/$design

proc fail {message} {
  puts stderr "ctrl_flow: $message"
  exit 1
}

if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
  fail "FLOW_HOME does not hold the OpenROAD flow scripts"
}
foreach name {config.mk modes.tcl} {
  if {![file isfile $flow_dir/$name]} {
    fail "no $name in $flow_dir"
  }
}
set flow_home $env(FLOW_HOME)
set make [list make --no-print-directory -C $flow_home \
  DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$work NUM_CORES=1]

proc read_text {path} {
  if {![file isfile $path]} {
    fail "missing $path"
  }
  set file [open $path]
  set text [read $file]
  close $file
  return $text
}

proc run {log args} {
  if {[catch {exec {*}$args > $log 2>@1}]} {
    set lines [split [string trimright [read_text $log]] \n]
    puts stderr [join [lrange $lines end-30 end] \n]
    fail "[lindex $args 0] failed, see $log"
  }
}

proc number {name value} {
  if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
    fail "$name is not a number: '$value'"
  }
  return $value
}

# constraint modes of the design
set modes {}
set sdc_variables {}
source $flow_dir/modes.tcl
foreach mode $expected_modes {
  if {![dict exists $modes $mode]} {
    fail "no constraint mode $mode in $flow_dir/modes.tcl"
  }
}
if {[dict size $modes] == 0} {
  fail "no constraint mode in $flow_dir/modes.tcl"
}
dict for {mode spec} $modes {
  foreach key {sdc clocks clears} {
    if {![dict exists $spec $key] || [llength [dict get $spec $key]] == 0} {
      fail "mode $mode gives no $key"
    }
  }
  if {![file isfile $flow_dir/[dict get $spec sdc]]} {
    fail "mode $mode: no [dict get $spec sdc] in $flow_dir"
  }
}

# stock flow, from a clean folder
file delete -force $work
file mkdir $work
run $work/flow.log {*}$make

# folders, libraries and the SDC's own files as the flow names them
set names [list RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES {*}$sdc_variables]
run $work/vars.log {*}$make {*}[lmap name $names {string cat print- $name}]
foreach line [split [read_text $work/vars.log] \n] {
  if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
    set flow($name) [string trim $value]
  }
}
foreach name $names {
  if {![info exists flow($name)] || $flow($name) eq ""} {
    fail "the flow does not give $name"
  }
}

# detailed-route violations, checked against the router's own count
set drc [regexp -all -line {^\s*violation type:} [read_text $flow(REPORTS_DIR)/5_route_drc.rpt]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([^,\s]+)} \
        [read_text $flow(LOG_DIR)/5_2_route.json] -> counted]} {
  fail "no violation count in 5_2_route.json"
}
if {![string is digit -strict $counted] || $counted != $drc} {
  fail "5_route_drc.rpt lists $drc violations, the router counted '$counted'"
}

# timing and antennas on the final database, one run for each mode
set env(CTRL_RESULTS) $flow(RESULTS_DIR)
set env(SLOW_LIB_FILES) $flow(SLOW_LIB_FILES)
set env(FAST_LIB_FILES) $flow(FAST_LIB_FILES)
foreach name $sdc_variables {
  set env($name) $flow($name)
}
set slack_names {setup_slack_ns hold_slack_ns setup_slack_slow_ns hold_slack_slow_ns
                 setup_slack_fast_ns hold_slack_fast_ns}
dict for {mode spec} $modes {
  set env(CTRL_SDC) $flow_dir/[dict get $spec sdc]
  set env(CTRL_FIGURES) $work/$mode.txt
  set env(CTRL_CLOCKS) [dict get $spec clocks]
  set env(CTRL_CLEARS) [dict get $spec clears]
  foreach {key name} {joined CTRL_JOINED_CLOCKS timed CTRL_TIMED pins CTRL_PIN_INPUTS} {
    set env($name) [expr {[dict exists $spec $key] ? [dict get $spec $key] : ""}]
  }
  run $work/timing_$mode.log openroad -no_init -no_splash -exit $root/flow/rf_ctrl/timing.tcl

  set required [list antenna_violations {*}$slack_names]
  if {[dict exists $spec pins]} {
    lappend required input_setup_ns input_hold_ns
  }
  set figures {}
  foreach line [split [string trim [read_text $env(CTRL_FIGURES)]] \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
      fail "cannot read '$line' in $env(CTRL_FIGURES)"
    }
    dict set figures $name $value
  }
  foreach name $required {
    if {![dict exists $figures $name]} {
      fail "no $name in $env(CTRL_FIGURES)"
    }
    dict set results $mode $name [number $name [dict get $figures $name]]
  }
}

# antenna violations count as route violations
set antennas [lsort -unique [lmap mode [dict keys $modes] {dict get $results $mode antenna_violations}]]
if {[llength $antennas] != 1 || ![string is digit -strict $antennas]} {
  fail "antenna_violations is not one count: '$antennas'"
}
puts "route_violations = [expr {$drc + $antennas}]"

# worst slack over the modes and corners
foreach name {setup_slack_ns hold_slack_ns} {
  set worst [tcl::mathfunc::min {*}[lmap mode [dict keys $modes] {dict get $results $mode $name}]]
  puts [format "%s = %.3f" $name $worst]
}
dict for {mode spec} $modes {
  if {[dict exists $spec pins]} {
    foreach name {input_setup_ns input_hold_ns} {
      puts [format "%s = %.3f" $name [dict get $results $mode $name]]
    }
  }
}
if {[dict size $modes] > 1} {
  dict for {mode spec} $modes {
    foreach name [lrange $slack_names 2 end] {
      puts [format "%s_%s = %.3f" $mode $name [dict get $results $mode $name]]
    }
  }
  puts "antenna_violations = $antennas"
}
