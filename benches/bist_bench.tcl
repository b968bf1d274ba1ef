source [file join [file dirname [info script]] .. tcl logicsim.tcl]

set folder [logicsim::folder bist_bench]
set sources {}
foreach path {benches/bist_bench.sv model/rosmid32_model.sv model/rf_core_model.sv model/rf_sleep_model.sv
              rtl/rf_ctrl32.sv rtl/rf_pulse.sv rtl/rf_outmux.sv rtl/rf_bist.sv} {
    lappend sources [logicsim::source_path $path]
}
logicsim::compile $folder bist_bench $sources
set log [logicsim::simulate $folder bist_bench]
logicsim::report $log FAIL*
logicsim::report $log MISS*

# coverage is printed, not judged
set classes {stuck_at_0 stuck_at_1 transition_rising transition_falling inversion_upward
             inversion_downward idempotent_upward idempotent_downward aliased_address open_address}
dict for {class counts} [logicsim::coverage $log $classes] {
    lassign $counts caught injected
    puts "caught_$class = $caught"
    puts "injected_$class = $injected"
}
puts "march_accesses = [logicsim::figure $log march_accesses]"
puts "done_cycle = [logicsim::figure $log done_cycle]"
puts "failures = [logicsim::figure $log failures]"
