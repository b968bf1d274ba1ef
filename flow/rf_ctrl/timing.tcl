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

proc setting {name} {
  if {[info exists ::env($name)]} {
    return $::env($name)
  }
  return {}
}

# registers whose clock pin a port's tree reaches, or a port itself
proc endpoint_set {name} {
  if {![string match @* $name]} {
    set ports [get_ports -quiet $name]
    if {[llength $ports] == 0} {
      error "no port $name"
    }
    return $ports
  }
  set clock_pins {}
  foreach pin [all_registers -clock_pins] {
    dict set clock_pins [get_full_name $pin] 1
  }
  set registers {}
  foreach pin [get_fanout -from [get_ports [string range $name 1 end]] -flat -trace_arcs all] {
    if {[dict exists $clock_pins [get_full_name $pin]]} {
      lappend registers [get_cells -of_objects $pin]
    }
  }
  if {[llength $registers] == 0} {
    error "no register on the tree of [string range $name 1 end]"
  }
  return $registers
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

if {![check_setup -verbose -no_input_delay -no_output_delay -no_clock -unconstrained_endpoints \
        -loops -generated_clocks]} {
  error "the constraints leave paths untimed"
}

# A register may carry several clocks only where the constraints join them on purpose
# (the output select register on both returns).
set joined [lsort [setting CTRL_JOINED_CLOCKS]]
foreach pin [all_registers -clock_pins] {
  set clocks [lsort [lmap clock [get_property $pin clocks] {get_name $clock}]]
  if {[llength $clocks] > 1 && $clocks ne $joined} {
    error "[get_full_name $pin] has the clocks $clocks"
  }
}

# every clock of the mode clocks a register
foreach name [setting CTRL_CLOCKS] {
  if {[llength [get_clocks -quiet $name]] == 0} {
    error "no clock $name"
  }
  if {[llength [all_registers -clock $name]] == 0} {
    error "clock $name reaches no register"
  }
}

# recovery and removal from the clears and the reset
foreach port [setting CTRL_CLEARS] {
  foreach {delay check} {max recovery min removal} {
    if {[llength [find_timing_paths -from [get_ports $port] -path_group asynchronous -path_delay $delay]] == 0} {
      error "no $check check from $port"
    }
  }
}

# paths that the mode must time, from and to ports or the registers of a port's tree (@port)
foreach {from to} [setting CTRL_TIMED] {
  foreach delay {max min} {
    set paths [find_timing_paths -from [endpoint_set $from] -to [endpoint_set $to] -path_delay $delay]
    if {[llength $paths] == 0} {
      error "no $delay path from $from to $to"
    }
  }
}

# sign-off figures, over both corners and for each
set count 100000
dict set figures setup_slack_ns [worst_slack [find_timing_paths -path_delay max -group_path_count $count]]
dict set figures hold_slack_ns [worst_slack [find_timing_paths -path_delay min -group_path_count $count]]
foreach corner {slow fast} {
  set scene [get_scenes $corner]
  dict set figures setup_slack_${corner}_ns [worst_slack [find_timing_paths -scenes $scene -path_delay max -group_path_count $count]]
  dict set figures hold_slack_${corner}_ns [worst_slack [find_timing_paths -scenes $scene -path_delay min -group_path_count $count]]
}
dict set figures antenna_violations [check_antennas]

# pin setup and hold for the datasheet take a zero input delay against the
# clock at the pin. The derates stay in, and the uncertainty is left to the
# clock source.
set pin_inputs [setting CTRL_PIN_INPUTS]
if {[llength $pin_inputs] > 0} {
  set_clock_uncertainty 0 [all_clocks]
  set setup_times {}
  set hold_times {}
  foreach {clock ports} $pin_inputs {
    set inputs [get_ports $ports]
    set_input_delay -clock $clock 0 $inputs
    set period [get_property [get_clocks $clock] period]
    lappend setup_times [expr {$period - [worst_slack [find_timing_paths -from $inputs -path_delay max -group_path_count $count]]}]
    lappend hold_times [expr {-[worst_slack [find_timing_paths -from $inputs -path_delay min -group_path_count $count]]}]
  }
  dict set figures input_setup_ns [tcl::mathfunc::max {*}$setup_times]
  dict set figures input_hold_ns [tcl::mathfunc::max {*}$hold_times]
}

set file [open $::env(CTRL_FIGURES) w]
dict for {name value} $figures {
  puts $file "$name = $value"
}
close $file
