source [file join [file dirname [info script]] .. tcl logicsim.tcl]

set folder [logicsim::folder ctrl_reset]
set common {}
foreach path {benches/ctrl_reset.sv model/rosmid_model.sv model/rf_core_model.sv model/rf_sleep_model.sv} {
    lappend common [logicsim::source_path $path]
}

# The netlist takes the place of the RTL inside rosmid_model, so it must be built
# from the current RTL.
set rtl [logicsim::source_path rtl/rf_ctrl.sv]
set netlist [file join $logicsim::root build ctrl rf_ctrl.v]
if {![file isfile $netlist]} {
    error "missing $netlist, run make ctrl"
}
if {[file mtime $netlist] < [file mtime $rtl]} {
    error "$netlist is older than rtl/rf_ctrl.sv, run make ctrl"
}

# registers lost in a sleep: the controller's, which the netlist holds as kit flip-flops,
# and the model's output registers
set rtl_registers {}
foreach variable {ctrl.wbusy ctrl.rbusy ctrl.WA ctrl.WD ctrl.RA core.registered} {
    lappend rtl_registers [list variable ctrl_reset.dut.$variable]
}
set gate_registers [list [list variable ctrl_reset.dut.core.registered]]
foreach name [logicsim::flops $netlist] {
    lappend gate_registers [list flop ctrl_reset.dut.ctrl.$name]
}

logicsim::reset_designs $folder \
    [list ctrl_reset_rtl [list {*}$common $rtl] $rtl_registers] \
    [list ctrl_reset_gate [list {*}$common $netlist {*}[logicsim::cell_models]] $gate_registers]
