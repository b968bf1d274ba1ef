set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/flow

proc fail {message} {
  puts stderr "ctrl_flow: $message"
  exit 1
}

if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
  fail "FLOW_HOME does not hold the OpenROAD flow scripts"
}
set flow_home $env(FLOW_HOME)
set make [list make --no-print-directory -C $flow_home \
  DESIGN_CONFIG=$root/flow/rf_ctrl/config.mk WORK_HOME=$work NUM_CORES=1]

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

# stock flow, from a clean folder
file delete -force $work
file mkdir $work
run $work/flow.log {*}$make

# folders and libraries as the flow names them
set names {RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES}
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

# timing and antennas on the final database
set env(CTRL_RESULTS) $flow(RESULTS_DIR)
set env(CTRL_SDC) $root/flow/rf_ctrl/constraint.sdc
set env(CTRL_FIGURES) $work/figures.txt
set env(SLOW_LIB_FILES) $flow(SLOW_LIB_FILES)
set env(FAST_LIB_FILES) $flow(FAST_LIB_FILES)
run $work/timing.log openroad -no_init -no_splash -exit $root/flow/rf_ctrl/timing.tcl

set figures {}
foreach line [split [string trim [read_text $env(CTRL_FIGURES)]] \n] {
  if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
    fail "cannot read '$line' in $env(CTRL_FIGURES)"
  }
  dict set figures $name $value
}
foreach name {antenna_violations setup_slack_ns hold_slack_ns input_setup_ns input_hold_ns} {
  if {![dict exists $figures $name]} {
    fail "no $name in $env(CTRL_FIGURES)"
  }
  set value [dict get $figures $name]
  if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
    fail "$name is not a number: '$value'"
  }
}
set antennas [dict get $figures antenna_violations]
if {![string is digit -strict $antennas]} {
  fail "antenna_violations is not a count: '$antennas'"
}

# antenna violations count as route violations
puts "route_violations = [expr {$drc + $antennas}]"
foreach name {setup_slack_ns hold_slack_ns input_setup_ns input_hold_ns} {
  puts [format "%s = %.3f" $name [dict get $figures $name]]
}
