source [file join [file dirname [info script]] .. tcl writability.tcl]

namespace eval writability_test {
    variable cases [file join [file dirname [info script]] cases]
}

# Q - QB = slope * (WBL - trip), held at the rails, WBL falling in steps
proc writability_test::linear {trip slope step} {
    set points {}
    for {set millivolts 1000} {$millivolts >= 0} {incr millivolts -$step} {
        set bitline [expr {$millivolts / 1000.0}]
        set difference [expr {max(-1.0, min(1.0, $slope * ($bitline - $trip)))}]
        lappend points [list $bitline [expr {0.5 + $difference / 2}] [expr {0.5 - $difference / 2}]]
    }
    return $points
}

# latch that flips between two sweep points
proc writability_test::step {trip step} {
    set points {}
    for {set millivolts 1000} {$millivolts >= 0} {incr millivolts -$step} {
        set bitline [expr {$millivolts / 1000.0}]
        if {$bitline > $trip} {
            lappend points [list $bitline 1.0 0.0]
        } else {
            lappend points [list $bitline 0.0 1.0]
        }
    }
    return $points
}

# known answers
check "linear crossing" {abs([writability::trip [writability_test::linear 0.4 2.0 50]] - 0.4) < 1e-9}
check "linear crossing off the grid" {abs([writability::trip [writability_test::linear 0.333 5.0 10]] - 0.333) < 1e-9}
check "flip halfway between points" {abs([writability::trip [writability_test::step 0.305 10]] - 0.305) < 1e-9}
check "low trip" {abs([writability::trip [writability_test::step 0.105 10]] - 0.105) < 1e-9}
check "near zero without a flip is not a trip" {abs([writability::trip {{1.0 1.0 0.0} {0.8 0.5 0.499} {0.6 0.6 0.4} {0.4 0.1 0.9}}] - 0.56) < 1e-9}

# from a sweep file
set points [writability::read_sweep [file join $writability_test::cases write_sweep_good.txt] 1.08]
check "file points" {[llength $points] == 9 && [lindex $points 0] eq {1.0800e+00 1.0800e+00 1.2000e-05}}
check "file trip" {abs([writability::trip $points] - (0.3 - 0.1 * 0.4 / (0.4 + 1.04))) < 1e-9}

# faults
check_error "stored 0 at the start" {writability::trip {{1.0 0.0 1.0} {0.5 0.0 1.0} {0.0 0.0 1.0}}} "*does not hold 1*"
check_error "rising sweep" {writability::trip {{0.0 1.0 0.0} {0.5 1.0 0.0} {1.0 0.0 1.0}}} "*must fall*"
check_error "never flips" {writability::trip [writability_test::step -0.1 10]} "*does not flip*"
check_error "one point" {writability::trip {{1.0 1.0 0.0}}} "*too few*"
check_error "missing sweep" {writability::read_sweep [file join $writability_test::cases none.txt] 1.08} "*not found*"
check_error "garbled sweep" {writability::read_sweep [file join $writability_test::cases write_sweep_garbled.txt] 1.08} "*garbled*"
check_error "wrong supply" {writability::read_sweep [file join $writability_test::cases write_sweep_good.txt] 1.2} "*supply*"
check_error "too few points" {writability::read_sweep [file join $writability_test::cases write_sweep_short.txt] 1.08} "*too few*"
