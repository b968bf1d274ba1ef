source [file join [file dirname [info script]] .. tcl logicsim.tcl]

namespace eval bist_bench_test {
    variable classes {stuck_at aliased_address}
    variable good [join {
        "MISS stuck_at: word 3 bit 2 stuck at 0"
        "caught_stuck_at = 5" "injected_stuck_at = 6"
        "caught_aliased_address = 2" "injected_aliased_address = 2"
        "caught_total = 7" "injected_total = 8" "failures = 0" ""
    } \n]
}

# known answer
check "coverage read" {
    [logicsim::coverage $bist_bench_test::good $bist_bench_test::classes]
        eq {stuck_at {5 6} aliased_address {2 2} total {7 8}}
}

# inputs that must fail
check_error "coverage line missing" {
    logicsim::coverage [string map {"caught_aliased_address = 2\n" ""} $bist_bench_test::good] $bist_bench_test::classes
} "*no 'caught_aliased_address' line*"
check_error "coverage line garbled" {
    logicsim::coverage [string map {"caught_stuck_at = 5" "caught_stuck_at = 5 of 6"} $bist_bench_test::good] \
        $bist_bench_test::classes
} "*garbled*"
check_error "coverage class without faults" {
    logicsim::coverage [string map {"injected_stuck_at = 6" "injected_stuck_at = 0" "caught_stuck_at = 5" "caught_stuck_at = 0"} \
        $bist_bench_test::good] $bist_bench_test::classes
} "*no fault of class stuck_at*"
check_error "coverage above injected" {
    logicsim::coverage [string map {"caught_aliased_address = 2" "caught_aliased_address = 3"} $bist_bench_test::good] \
        $bist_bench_test::classes
} "*3 faults of class aliased_address caught of 2*"
check_error "coverage totals" {
    logicsim::coverage [string map {"injected_total = 8" "injected_total = 9"} $bist_bench_test::good] \
        $bist_bench_test::classes
} "*totals*"
check_error "coverage empty log" {logicsim::coverage "" $bist_bench_test::classes} "*no 'caught_stuck_at' line*"
