namespace eval wave {}

# Reads an ngspice wrdata file written with wr_vecnames and wr_singlescale into a dict of name -> {times values}.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave file $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] \n]
    close $handle

    set names {}
    foreach name [lrange [lindex $lines 0] 1 end] {
        regsub {^v\((.*)\)$} [string tolower $name] {\1} name
        lappend names $name
    }
    if {[string tolower [lindex $lines 0 0]] ne "time" || [llength $names] == 0} {
        error "$path has no header of vector names"
    }
    set count [expr {[llength $names] + 1}]
    set times {}
    foreach name $names {
        set values($name) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $count} {
            error "$path row $row has [llength $line] columns, expected $count"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path row $row holds a non-number '$field'"
            }
        }
        lappend times [lindex $line 0]
        foreach name $names value [lrange $line 1 end] {
            lappend values($name) $value
        }
    }
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }

    set result [dict create]
    foreach name $names {
        dict set result $name [list $times $values($name)]
    }
    return $result
}

# Times at which a waveform crosses level in one direction (rise or fall), interpolated.
proc wave::crossings {wave level direction {from -inf} {to inf}} {
    lassign $wave times values
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set result {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$previousValue < $level && $value >= $level}]
        } else {
            set hit [expr {$previousValue > $level && $value <= $level}]
        }
        if {$hit} {
            set crossing [expr {$previousTime + ($level - $previousValue) * ($time - $previousTime) / double($value - $previousValue)}]
            if {$crossing >= $from && $crossing <= $to} {
                lappend result $crossing
            }
        }
        set previousTime $time
        set previousValue $value
    }
    return $result
}

# Value at a time, interpolated.
proc wave::sample {wave at} {
    lassign $wave times values
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the waveform"
    }
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previousTime} {
                return $value
            }
            return [expr {$previousValue + ($value - $previousValue) * ($at - $previousTime) / double($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return [lindex $values end]
}
