source [file join [file dirname [info script]] .. tcl butterfly.tcl]

namespace eval butterfly_test {
    variable cases [file join [file dirname [info script]] cases]
}

# ideal inverter switching at trip
proc butterfly_test::step {supply trip} {
    set curve {}
    for {set i 0} {$i <= 1000} {incr i} {
        set input [expr {$supply * $i / 1000.0}]
        lappend curve [list $input [expr {$input < $trip ? $supply : 0.0}]]
    }
    return $curve
}

# Inverter with a linear transition of gain 5 around trip. With the first
# trip raised by offset above half supply, the lobe of Q=1 is
# 0.4 * supply - 5/6 * offset, so it closes at 25/12 * offset.
proc butterfly_test::ramp {supply trip} {
    set half [expr {0.1 * $supply}]
    set curve {}
    for {set i 0} {$i <= 200} {incr i} {
        set input [expr {$supply * $i / 200.0}]
        set output [expr {$supply * ($trip + $half - $input) / (2 * $half)}]
        lappend curve [list $input [expr {min($supply, max(0.0, $output))}]]
    }
    return $curve
}

proc butterfly_test::model {first second supplies} {
    set result {}
    foreach supply $supplies {
        set middle [expr {$supply / 2}]
        lappend result [dict create \
            q1 [list [ramp $supply [expr {$middle + $first}]] [ramp $supply $middle]] \
            q0 [list [ramp $supply $middle] [ramp $supply [expr {$middle + $second}]]]]
    }
    return $result
}

set supplies {}
for {set millivolts 1000} {$millivolts >= 100} {incr millivolts -10} {
    lappend supplies [expr {$millivolts / 1000.0}]
}

# largest squares of ideal inverters, each order
set lobes [butterfly::lobes [butterfly_test::step 1.0 0.4] [butterfly_test::step 1.0 0.5]]
check "ideal lobe of Q=0" {abs([dict get $lobes q0] - 0.4) < 0.002}
check "ideal lobe of Q=1" {abs([dict get $lobes q1] - 0.5) < 0.002}
check "ideal snm, Q=0 smaller" {abs([butterfly::snm [butterfly_test::step 1.0 0.4] [butterfly_test::step 1.0 0.5]] - 0.4) < 0.002}
check "ideal snm, Q=1 smaller" {abs([butterfly::snm [butterfly_test::step 1.0 0.6] [butterfly_test::step 1.0 0.5]] - 0.4) < 0.002}
check "ideal intersections" {[butterfly::crossings [butterfly_test::step 1.0 0.4] [butterfly_test::step 1.0 0.5] 1e-4] == 3}

# finite gain
lassign [dict get [lindex [butterfly_test::model 0.12 0 {1.0 0.5 0.2}] 0] q1] first second
check "lobe of Q=1 at 1.0 V" {abs([dict get [butterfly::lobes $first $second] q1] - 0.3) < 1e-6}
lassign [dict get [lindex [butterfly_test::model 0.12 0 {0.5}] 0] q1] first second
check "lobe of Q=1 at 0.5 V" {abs([dict get [butterfly::lobes $first $second] q1] - 0.1) < 1e-6}
lassign [dict get [lindex [butterfly_test::model 0.12 0 {0.2}] 0] q1] first second
check "closed lobe is negative" {[dict get [butterfly::lobes $first $second] q1] < -0.01}
check "closed lobe has one intersection" {[butterfly::crossings $first $second 1e-4] == 1}
check "closed lobe has no margin" {[butterfly::snm $first $second] == 0}
check_error "rising curve" {butterfly::lobes {{0 0} {1 1}} {{0 1} {1 0}}} "*monotonic*"

# critical supplies, each lobe worse in turn
set critical [butterfly::critical_supplies [list butterfly_test::model 0.12 0.144] $supplies 1e-3]
check "Q=1 closes at 0.25 V" {abs([dict get $critical q1] - 0.25) < 0.003}
check "Q=0 closes at 0.30 V" {abs([dict get $critical q0] - 0.30) < 0.003}
check "worse is Q=0" {[lindex [butterfly::worse $critical] 0] eq "q0"}
set critical [butterfly::critical_supplies [list butterfly_test::model 0.144 0.12] $supplies 1e-3]
check "Q=1 closes at 0.30 V" {abs([dict get $critical q1] - 0.30) < 0.003}
check "worse is Q=1" {[lindex [butterfly::worse $critical] 0] eq "q1" && abs([lindex [butterfly::worse $critical] 1] - 0.30) < 0.003}
check_error "never closes" {butterfly::critical_supplies [list butterfly_test::model 0.12 0.144] {1.0 0.9 0.8} 1e-3} "*still open*"
check_error "closed from the start" {butterfly::critical_supplies [list butterfly_test::model 0.6 0.144] $supplies 1e-3} "*already closed*"

# sweep data
set sweep [butterfly::read_sweep [file join $butterfly_test::cases sweep_good.txt] 1.0 {q1}]
check "sweep first curve is QB against Q" {[lindex [dict get $sweep q1] 0 1] eq {0.25 0.97}}
check "sweep second curve is Q against QB" {[lindex [dict get $sweep q1] 1 1] eq {0.25 0.98}}
check_error "missing sweep" {butterfly::read_sweep [file join $butterfly_test::cases none.txt] 1.0 {q1}} "*not found*"
check_error "garbled sweep" {butterfly::read_sweep [file join $butterfly_test::cases sweep_garbled.txt] 1.0 {q1}} "*garbled*"
check_error "sweep at another supply" {butterfly::read_sweep [file join $butterfly_test::cases sweep_stale.txt] 1.0 {q1}} "*expected 1.0 V*"
check_error "sweep with fewer columns" {butterfly::read_sweep [file join $butterfly_test::cases sweep_good.txt] 1.0 {q1 q0}} "*garbled*"

# worse lobe, unequal supplies in both orders
check "worse q1 listed first" {[butterfly::worse {q1 0.29 q0 0.25}] eq {q1 0.29}}
check "worse q1 listed last" {[butterfly::worse {q0 0.25 q1 0.29}] eq {q1 0.29}}
check "worse q0 listed first" {[butterfly::worse {q0 0.29 q1 0.25}] eq {q0 0.29}}
check "worse q0 listed last" {[butterfly::worse {q1 0.25 q0 0.29}] eq {q0 0.29}}
check_error "no lobes to compare" {butterfly::worse {}} "*no critical supplies*"
check_error "garbled critical supply" {butterfly::worse {q1 0.25 q0 abc}} "*not a number*"
