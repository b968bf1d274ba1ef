source [file join [file dirname [info script]] .. tcl logicsim.tcl]

set folder [logicsim::folder ctrl32_reset]
set common {}
foreach path {benches/ctrl32_reset.sv model/rosmid32_model.sv model/rf_core_model.sv model/rf_sleep_model.sv} {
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

logicsim::reset_designs $folder \
    [list ctrl32_reset_rtl [list {*}$common {*}$rtl] $rtl_registers] \
    [list ctrl32_reset_gate [list {*}$common {*}$netlists {*}[logicsim::cell_models]] $gate_registers]
