# self-timed returns from the array, {min max} in ns after the clock edge at the pin
# The minimum is the earliest edge of the return in the model bench's block runs at ff and
# the maximum its latest edge at ss.
set wdone_delay {1.24 4.07}
set release_delay {0.22 3.44}
set rdone_delay {0.91 4.22}
set rwld_delay {0.42 3.12}

# margins on every clock
set_clock_uncertainty -setup 0.15 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
# The logic runs on VDDL behind its header. Its droop at ss, -20 C is held under vddl_droop_mv by
# the project rows logic_rail_droop of both macros, and on the slow Liberty at 1.08 V a droop
# costs about 1.4% of delay per 10 mV (design review, S2), so the late derate carries it on top
# of the 5%. OpenSTA takes one late derate for both corners, so the fast corner's setup checks
# carry it too.
set vddl_droop_mv 25
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay [expr {1.05 + 0.0014 * $vddl_droop_mv}]

set_input_transition 0.15 [all_inputs]
