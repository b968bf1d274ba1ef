proc worst_slack {paths} {
  if {[llength $paths] == 0} {
    error "no timing paths found"
  }
  set worst {}
  foreach path $paths {
    set slack [get_property $path slack]
    if {$worst eq {} || $slack < $worst} {
      set worst $slack
    }
  }
  return $worst
}

# libraries and final database
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(CTRL_RESULTS)/6_final.odb

# the SDC sets the output loads, so it is read ahead of the SPEF
set ::clock_tree_built 1
source $::env(CTRL_SDC)

# OpenRCX has one set of rules on this platform, so both corners share the extraction
foreach corner {slow fast} {
  read_spef -corner $corner $::env(CTRL_RESULTS)/6_final.spef
}

if {![check_setup -verbose]} {
  error "the constraints leave paths untimed"
}

# recovery and removal from the clears and the reset
foreach port {WDONE RDONE RELEASE RST_N} {
  foreach {delay check} {max recovery min removal} {
    if {[llength [find_timing_paths -from [get_ports $port] -path_group asynchronous -path_delay $delay]] == 0} {
      error "no $check check from $port"
    }
  }
}

# sign-off figures
set count 100000
dict set figures setup_slack_ns [worst_slack [find_timing_paths -path_delay max -group_path_count $count]]
dict set figures hold_slack_ns [worst_slack [find_timing_paths -path_delay min -group_path_count $count]]
dict set figures antenna_violations [check_antennas]

# pin setup and hold for the datasheet take a zero input delay against the
# clock at the pin. The derates stay in, and the uncertainty is left to the
# clock source.
set_clock_uncertainty 0 [all_clocks]
set setup_times {}
set hold_times {}
foreach {clock ports} {WCLK {WEN WADDR[*] WDATA[*]} RCLK {REN RADDR[*]}} {
  set inputs [get_ports $ports]
  set_input_delay -clock $clock 0 $inputs
  set period [get_property [get_clocks $clock] period]
  lappend setup_times [expr {$period - [worst_slack [find_timing_paths -from $inputs -path_delay max -group_path_count $count]]}]
  lappend hold_times [expr {-[worst_slack [find_timing_paths -from $inputs -path_delay min -group_path_count $count]]}]
}
dict set figures input_setup_ns [tcl::mathfunc::max {*}$setup_times]
dict set figures input_hold_ns [tcl::mathfunc::max {*}$hold_times]

set file [open $::env(CTRL_FIGURES) w]
dict for {name value} $figures {
  puts $file "$name = $value"
}
close $file
