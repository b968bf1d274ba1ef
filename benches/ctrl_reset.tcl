source [file join [file dirname [info script]] .. tcl logicsim.tcl]

set folder [logicsim::folder ctrl_reset]
set common {}
foreach path {benches/ctrl_reset.sv model/rosmid_model.sv model/rf_core_model.sv} {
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

set designs [dict create \
    ctrl_reset_rtl [list {*}$common $rtl] \
    ctrl_reset_gate [list {*}$common $netlist {*}[logicsim::cell_models]]]
set unknown 0
dict for {program sources} $designs {
    logicsim::compile $folder $program $sources
    set log [logicsim::simulate $folder $program]
    set count [logicsim::figure $log unknown_outputs]
    if {$count > 0} {
        puts stderr "$program:"
        logicsim::report $log UNKNOWN*
    }
    incr unknown $count
}
puts "unknown_outputs = $unknown"
