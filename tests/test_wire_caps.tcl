source [file join [file dirname [info script]] .. layout wire_caps.tcl]

namespace eval wire_caps_test {
    variable cases [file join [file dirname [info script]] cases]
}

# values in every form the netlists use
check "femto" {abs([wire_caps::value 1.5f] - 1.5e-15) < 1e-21}
check "femto farad" {abs([wire_caps::value 0.25fF] - 0.25e-15) < 1e-21}
check "pico" {abs([wire_caps::value 0.002p] - 2e-15) < 1e-21}
check "exponent" {abs([wire_caps::value 5e-16] - 0.5e-15) < 1e-21}
check_error "unknown unit" {wire_caps::value 1.5q} "*garbled*"

# column: RWL0 to VSS, RBL and RWL1; a capacitor on itself and one outside the column are left out
set column [wire_caps::capacitors [wire_caps::read_lines [file join $wire_caps_test::cases wire_caps_column.sp]] rf_column]
check "capacitors read" {[llength $column] == 6}
check "RWL0 total" {abs([wire_caps::total $column RWL0] - 2.25e-15) < 1e-21}
check "RBL total" {abs([wire_caps::total $column RBL] - 6.25e-15) < 1e-21}
check "net names without case" {[wire_caps::total $column rwl0] == [wire_caps::total $column RWL0]}

# shares counted per column, the decoder wire once
set core [file join $wire_caps_test::cases wire_caps_core.sp]
check "instances" {[wire_caps::instances [wire_caps::read_lines $core] rf_column] == 2}
set rows [wire_caps::report [file join $wire_caps_test::cases wire_caps_column.sp] $core \
    [file join $wire_caps_test::cases wire_caps_share.sp]]
lassign [lindex $rows 0] net drawn share drawn_net schematic_net
check "RWL0 row" {$net eq "RWL0" && abs($drawn - 2.25) < 1e-6 && abs($share - 1.0) < 1e-6}
check "RWL0 whole net" {abs($drawn_net - 7.5) < 1e-6 && abs($schematic_net - 5.0) < 1e-6}
lassign [lindex $rows 1] net drawn share drawn_net schematic_net
check "RBL row" {$net eq "RBL" && abs($drawn - 6.25) < 1e-6 && abs($share - 10.0) < 1e-6 && $drawn_net == $drawn}

# failures
check_error "missing netlist" {wire_caps::read_lines [file join $wire_caps_test::cases none.sp]} "*not found*"
check_error "garbled netlist" {wire_caps::report [file join $wire_caps_test::cases wire_caps_garbled.sp] $core \
    [file join $wire_caps_test::cases wire_caps_share.sp]} "*garbled*"
check_error "no columns" {wire_caps::report [file join $wire_caps_test::cases wire_caps_column.sp] \
    [file join $wire_caps_test::cases wire_caps_share.sp] [file join $wire_caps_test::cases wire_caps_share.sp]} "*no rf_column*"
check_error "no capacitance" {wire_caps::report [file join $wire_caps_test::cases wire_caps_core.sp] $core \
    [file join $wire_caps_test::cases wire_caps_share.sp]} "*no capacitance on RWL0*"
