source [file join [file dirname [info script]] .. tcl retention.tcl]

namespace eval retention_test {
    variable cases [file join [file dirname [info script]] cases]
}

# read-back columns hold Q=1, Q=0, Q=1, Q=0, so a kept 1 reads low
set rows [retention::read_steps [file join $retention_test::cases retention_steps.txt] 4]
check "steps read" {[llength $rows] == 7 && [lindex $rows 0] eq {0.3 0.063 1.199 0.063 1.199}}
set steps [retention::survivals $rows {0 1 0 1} 0.6]
check "survivals" {[lsearch -all -inline -index 1 $steps 0] eq {{0.26 0} {0.24 0}}}
check "critical supply above the first failure" {[retention::critical_supply $steps] == 0.27}
check "order of steps does not matter" {[retention::critical_supply [lreverse $steps]] == 0.27}

# either stored value failing first
set first {{0.30 0.06 1.19} {0.29 0.06 1.19} {0.28 1.19 1.19} {0.27 1.19 1.19} {0.26 1.19 0.06}}
set second {{0.30 0.06 1.19} {0.29 0.06 1.19} {0.28 0.06 1.19} {0.27 0.06 0.06} {0.26 1.19 0.06}}
check "Q=1 lost first" {[retention::critical_supply [retention::survivals $first {0 1} 0.6]] == 0.29}
check "Q=0 lost first" {[retention::critical_supply [retention::survivals $second {0 1} 0.6]] == 0.28}

# failures
check_error "missing data" {retention::read_steps [file join $retention_test::cases none.txt] 4} "*not found*"
check_error "garbled data" {retention::read_steps [file join $retention_test::cases retention_garbled.txt] 4} "*garbled*"
check_error "read-back not a number" {retention::read_steps [file join $retention_test::cases retention_nan.txt] 4} "*garbled*"
check_error "wrong column count" {retention::read_steps [file join $retention_test::cases retention_steps.txt] 2} "*garbled*"
check_error "empty data" {retention::read_steps [file join $retention_test::cases sweep_good.txt] 3} "*garbled*"
check_error "short row" {retention::survivals {{0.3 0.06}} {0 1} 0.6} "*read-backs*"
check_error "no steps" {retention::critical_supply {}} "*no retention steps*"
check_error "lost at the top" {retention::critical_supply {{0.9 0} {0.8 1}}} "*highest supply*"
check_error "never lost" {retention::critical_supply {{0.9 1} {0.8 1}}} "*no retention failure*"
