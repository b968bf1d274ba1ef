source [file join [file dirname [info script]] .. tcl logicsim.tcl]

set folder [logicsim::folder ctrl32_bench]
set sources {}
foreach path {benches/ctrl32_bench.sv model/rosmid32_model.sv model/rf_core_model.sv model/rf_sleep_model.sv
              rtl/rf_ctrl32.sv rtl/rf_pulse.sv rtl/rf_outmux.sv rtl/rf_bist.sv} {
    lappend sources [logicsim::source_path $path]
}
logicsim::compile $folder ctrl32_bench $sources
set log [logicsim::simulate $folder ctrl32_bench]
logicsim::report $log FAIL*
puts "failures = [logicsim::figure $log failures]"
