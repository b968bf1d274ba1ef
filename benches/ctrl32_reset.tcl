source [file join [file dirname [info script]] .. tcl logicsim.tcl]

set folder [logicsim::folder ctrl32_reset]
set common {}
foreach path {benches/ctrl32_reset.sv model/rosmid32_model.sv model/rf_core_model.sv} {
    lappend common [logicsim::source_path $path]
}

# The netlists take the place of the RTL inside rosmid32_model, so each must be built
# from the current RTL.
set rtl {}
set netlists {}
foreach block {rf_ctrl32 rf_pulse rf_outmux rf_bist} {
    set source [logicsim::source_path rtl/$block.sv]
    set netlist [file join $logicsim::root build ctrl $block.v]
    if {![file isfile $netlist]} {
        error "missing $netlist, run make ctrl"
    }
    if {[file mtime $netlist] < [file mtime $source]} {
        error "$netlist is older than rtl/$block.sv, run make ctrl"
    }
    lappend rtl $source
    lappend netlists $netlist
}

# registers lost in a sleep: the logic's, which the netlists hold as kit flip-flops, and
# the output registers of both banks of the model
set variables {
    ctrl {WA WD RA rbank SEL}
    pulse0 {wbusy rbusy}
    pulse1 {wbusy rbusy}
    bist {BIST_MODE checkerboard element count second ended BIST_WEN BIST_REN access_address
          data_odd data_even issued_inverse issued_checkerboard pending_read pending_inverse
          pending_checkerboard drained BIST_DONE BIST_FAIL}
    bank0 {registered}
    bank1 {registered}
}
set rtl_registers {}
dict for {instance names} $variables {
    foreach name $names {
        lappend rtl_registers [list variable ctrl32_reset.dut.$instance.$name]
    }
}
set gate_registers {}
foreach instance {bank0 bank1} {
    lappend gate_registers [list variable ctrl32_reset.dut.$instance.registered]
}
foreach {block instances} {rf_ctrl32 {ctrl} rf_pulse {pulse0 pulse1} rf_bist {bist}} {
    foreach name [logicsim::flops [file join $logicsim::root build ctrl $block.v]] {
        foreach instance $instances {
            lappend gate_registers [list flop ctrl32_reset.dut.$instance.$name]
        }
    }
}

set designs [dict create \
    ctrl32_reset_rtl [list [list {*}$common {*}$rtl] $rtl_registers] \
    ctrl32_reset_gate [list [list {*}$common {*}$netlists {*}[logicsim::cell_models]] \
        $gate_registers]]
set unknown 0
set lost {}
dict for {program design} $designs {
    lassign $design sources registers
    set state [file join $folder $program.state.sv]
    logicsim::write $state [logicsim::state_module $registers]
    logicsim::compile $folder $program [list {*}$sources $state]
    set log [logicsim::simulate $folder $program]
    set count [logicsim::figure $log unknown_outputs]
    if {$count > 0} {
        puts stderr "$program:"
        logicsim::report $log UNKNOWN*
    }
    incr unknown $count
    lappend lost [logicsim::figure $log registers_lost]
}

# the RTL's list must hold every flip-flop of the netlists
lassign $lost rtl_lost gate_lost
if {$rtl_lost == 0 || $rtl_lost != $gate_lost} {
    error "the sleep lost $rtl_lost register bits of the RTL and $gate_lost of the netlists"
}
puts "unknown_outputs = $unknown"
