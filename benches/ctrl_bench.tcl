source [file join [file dirname [info script]] .. tcl logicsim.tcl]

set folder [logicsim::folder ctrl_bench]
set sources {}
foreach path {benches/ctrl_bench.sv model/rosmid_model.sv model/rf_core_model.sv model/rf_sleep_model.sv rtl/rf_ctrl.sv} {
    lappend sources [logicsim::source_path $path]
}
logicsim::compile $folder ctrl_bench $sources
set log [logicsim::simulate $folder ctrl_bench]
logicsim::report $log FAIL*
puts "failures = [logicsim::figure $log failures]"
