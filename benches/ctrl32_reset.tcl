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

set designs [dict create \
    ctrl32_reset_rtl [list {*}$common {*}$rtl] \
    ctrl32_reset_gate [list {*}$common {*}$netlists {*}[logicsim::cell_models]]]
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
