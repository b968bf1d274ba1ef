namespace eval writability {}

# one dc sweep as written by wrdata: WBL, supply, Q and QB
proc writability::read_sweep {path supply} {
    if {![file readable $path]} {
        error "sweep data not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set points {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "garbled line in $path: $line"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "garbled line in $path: $line"
            }
        }
        lassign $words bitline measured q qb
        if {abs($measured - $supply) > 1e-6} {
            error "supply in $path is $measured V, expected $supply V"
        }
        lappend points [list $bitline $q $qb]
    }
    if {[llength $points] < 3} {
        error "too few points in $path"
    }
    return $points
}

# Write bitline level in V at which a stored 1 flips, from {WBL Q QB} points
# taken while WBL falls from the supply. The flip lies between the last point
# that still holds Q above QB and the next one, and is interpolated there.
proc writability::trip {points} {
    if {[llength $points] < 2} {
        error "too few points for a write trip"
    }
    lassign [lindex $points 0] previous q qb
    if {$q <= $qb} {
        error "the cell does not hold 1 at WBL = $previous V"
    }
    set difference [expr {$q - $qb}]
    foreach point [lrange $points 1 end] {
        lassign $point bitline q qb
        if {$bitline >= $previous} {
            error "WBL must fall through the sweep, $bitline V follows $previous V"
        }
        set next [expr {$q - $qb}]
        if {$next <= 0} {
            return [expr {$previous + ($bitline - $previous) * $difference / ($difference - $next)}]
        }
        set previous $bitline
        set difference $next
    }
    error "the stored 1 does not flip down to WBL = $previous V"
}
