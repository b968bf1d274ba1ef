namespace eval butterfly {}

proc butterfly::rotate {curve swap} {
    set span [expr {[lindex $curve end 0] - [lindex $curve 0 0]}]
    if {$span <= 0} {
        error "transfer curve must rise in its input"
    }

    # Extend each curve flat past both ends of its sweep, so that a stable
    # point near a corner is crossed cleanly rather than at the data's end.
    set points [list [list [expr {[lindex $curve 0 0] - $span}] [lindex $curve 0 1]]]
    lappend points {*}$curve
    lappend points [list [expr {[lindex $curve end 0] + $span}] [lindex $curve end 1]]

    set rotated {}
    foreach point $points {
        lassign $point input output
        if {$swap} {
            lassign [list $output $input] input output
        }
        lappend rotated [list [expr {($input - $output) / sqrt(2)}] [expr {($input + $output) / sqrt(2)}]]
    }
    if {$swap} {
        set rotated [lreverse $rotated]
    }
    for {set i 1} {$i < [llength $rotated]} {incr i} {
        if {[lindex $rotated $i 0] <= [lindex $rotated $i-1 0]} {
            error "transfer curve is not monotonic"
        }
    }
    return $rotated
}

proc butterfly::interpolate {points grid} {
    set result {}
    set i 0
    set last [expr {[llength $points] - 1}]
    foreach u $grid {
        while {$i < $last - 1 && [lindex $points $i+1 0] < $u} {
            incr i
        }
        lassign [lindex $points $i] u0 w0
        lassign [lindex $points $i+1] u1 w1
        lappend result [expr {$w0 + ($w1 - $w0) * ($u - $u0) / ($u1 - $u0)}]
    }
    return $result
}

# Curves are transfer functions, lists of {input output} pairs. The first
# is QB against Q, the second Q against QB, both at the same supply. The
# gap is taken along the (1,1) diagonal and returned as {u gap} pairs.
proc butterfly::gap {first second} {
    set a [rotate $first 0]
    set b [rotate $second 1]
    set low [expr {max([lindex $a 0 0], [lindex $b 0 0])}]
    set high [expr {min([lindex $a end 0], [lindex $b end 0])}]
    if {$low >= $high} {
        error "transfer curves do not overlap"
    }
    set grid {}
    foreach point [concat $a $b] {
        set u [lindex $point 0]
        if {$u >= $low && $u <= $high} {
            lappend grid $u
        }
    }
    set grid [lsort -real -unique $grid]
    set result {}
    foreach u $grid wa [interpolate $a $grid] wb [interpolate $b $grid] {
        lappend result [list $u [expr {$wa - $wb}]]
    }
    return $result
}

proc butterfly::crossings {first second tol} {
    set count 0
    set previous 0
    foreach point [gap $first $second] {
        set value [lindex $point 1]
        if {abs($value) <= $tol * sqrt(2)} {
            continue
        }
        set sign [expr {$value > 0 ? 1 : -1}]
        if {$previous != 0 && $sign != $previous} {
            incr count
        }
        set previous $sign
    }
    return $count
}

# Side of the largest square in each lobe in V, keyed by the stored value.
# The lobe of Q=0 is the highest gap that is followed by a lower one, the
# lobe of Q=1 the lowest gap preceded by a higher one. A closed lobe keeps
# its extreme on the wrong side of zero, which gives a negative size that
# can be interpolated through the touch.
proc butterfly::lobes {first second} {
    set values {}
    foreach point [gap $first $second] {
        lappend values [lindex $point 1]
    }

    set dip Inf
    set highest -Inf
    foreach value $values {
        if {$highest > $value && $value < $dip} {
            set dip $value
        }
        set highest [expr {max($highest, $value)}]
    }
    set hump -Inf
    set lowest Inf
    foreach value [lreverse $values] {
        if {$lowest < $value && $value > $hump} {
            set hump $value
        }
        set lowest [expr {min($lowest, $value)}]
    }
    if {$dip == Inf || $hump == -Inf} {
        error "butterfly has no lobes"
    }
    return [dict create q0 [expr {$hump / sqrt(2)}] q1 [expr {-$dip / sqrt(2)}]]
}

proc butterfly::snm {first second} {
    set count [crossings $first $second 1e-4]
    if {$count == 1} {
        return 0.0
    }
    if {$count != 3} {
        error "butterfly with $count intersections"
    }
    set sizes [lobes $first $second]
    return [expr {min([dict get $sizes q0], [dict get $sizes q1])}]
}

# The simulate command takes a list of supplies and returns, for each, a
# dict from offset set (q1 or q0) to its two transfer curves. The set q1
# shrinks the lobe of Q=1.
proc butterfly::critical_supplies {simulate supplies tol} {
    set supplies [lsort -real -decreasing $supplies]
    set sweep [{*}$simulate $supplies]
    if {[llength $sweep] != [llength $supplies]} {
        error "expected [llength $supplies] butterflies, got [llength $sweep]"
    }

    # bracket the touch in the coarse sweep
    set brackets {}
    foreach lobe {q1 q0} {
        set above {}
        foreach supply $supplies curves $sweep {
            set size [dict get [lobes {*}[dict get $curves $lobe]] $lobe]
            if {$size <= 0} {
                if {$above eq ""} {
                    error "lobe $lobe already closed at $supply V"
                }
                dict set brackets $lobe [concat $above $supply $size]
                break
            }
            set above [list $supply $size]
        }
        if {![dict exists $brackets $lobe]} {
            error "lobe $lobe still open at [lindex $supplies end] V"
        }
    }

    # Interpolate to the touch and simulate there, until one intersection
    # and the touch are seen. The retained end of a bracket is halved each
    # time (Illinois) because the closed side is far from linear.
    set result {}
    set kept {}
    for {set round 0} {$round < 12 && [dict size $result] < 2} {incr round} {
        set trial {}
        dict for {lobe bracket} $brackets {
            if {![dict exists $result $lobe]} {
                lassign $bracket high high_size low low_size
                dict set trial $lobe [expr {$high - $high_size * ($high - $low) / ($high_size - $low_size)}]
            }
        }
        set check [{*}$simulate [dict values $trial]]
        foreach {lobe supply} $trial curves $check {
            set curves [dict get $curves $lobe]
            set size [dict get [lobes {*}$curves] $lobe]
            if {abs($size) <= $tol && [crossings {*}$curves $tol] == 1} {
                dict set result $lobe $supply
                continue
            }
            lassign [dict get $brackets $lobe] high high_size low low_size
            set side [expr {$size > 0 ? "high" : "low"}]
            if {[dict exists $kept $lobe] && [dict get $kept $lobe] eq $side} {
                if {$side eq "high"} {
                    set low_size [expr {$low_size / 2}]
                } else {
                    set high_size [expr {$high_size / 2}]
                }
            }
            dict set kept $lobe $side
            if {$side eq "high"} {
                dict set brackets $lobe [list $supply $size $low $low_size]
            } else {
                dict set brackets $lobe [list $high $high_size $supply $size]
            }
        }
    }
    foreach lobe {q1 q0} {
        if {![dict exists $result $lobe]} {
            error "lobe $lobe: no touch found between [lindex [dict get $brackets $lobe] 2] and [lindex [dict get $brackets $lobe] 0] V"
        }
    }
    return $result
}

proc butterfly::worse {critical} {
    if {[dict size $critical] == 0} {
        error "no critical supplies"
    }
    set worst ""
    dict for {lobe supply} $critical {
        if {![string is double -strict $supply]} {
            error "critical supply of lobe $lobe is not a number: '$supply'"
        }
        if {$worst eq "" || $supply > [dict get $critical $worst]} {
            set worst $lobe
        }
    }
    return [list $worst [dict get $critical $worst]]
}

# one dc sweep as written by wrdata: input, supply, then Q and QB per set
proc butterfly::read_sweep {path supply sets} {
    if {![file readable $path]} {
        error "sweep data not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set columns [expr {2 * [llength $sets] + 2}]
    set rows {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "garbled line in $path: $line"
        }
        foreach word $words {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
                error "garbled line in $path: $line"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 3} {
        error "too few points in $path"
    }

    set result {}
    set index 0
    foreach set $sets {
        set first {}
        set second {}
        foreach row $rows {
            lassign $row input measured
            if {abs($measured - $supply) > 1e-6} {
                error "supply in $path is $measured V, expected $supply V"
            }
            set q [lindex $row [expr {2 + 2 * $index}]]
            set qb [lindex $row [expr {3 + 2 * $index}]]
            lappend first [list $input $qb]
            lappend second [list $input $q]
        }
        dict set result $set [list $first $second]
        incr index
    }
    return $result
}
