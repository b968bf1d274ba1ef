namespace eval retention {}

# rows of "step supply readback..." with count read-backs each
proc retention::read_steps {path count} {
    if {![file readable $path]} {
        error "retention data not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "step" || [llength $words] != $count + 2} {
            error "garbled line in $path: $line"
        }
        foreach word [lrange $words 1 end] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
                error "garbled line in $path: $line"
            }
        }
        lappend rows [lrange $words 1 end]
    }
    if {$rows eq ""} {
        error "no retention steps in $path"
    }
    return $rows
}

# A step survives when every read-back is on the expected side of the
# threshold (1 above, 0 below).
proc retention::survivals {rows expected threshold} {
    set result {}
    foreach row $rows {
        set readbacks [lrange $row 1 end]
        if {[llength $readbacks] != [llength $expected]} {
            error "step at [lindex $row 0] V has [llength $readbacks] read-backs, expected [llength $expected]"
        }
        set survived 1
        foreach value $readbacks level $expected {
            if {($value > $threshold) != $level} {
                set survived 0
            }
        }
        lappend result [list [lindex $row 0] $survived]
    }
    return $result
}

# lowest supply at which every step at and above it survived
proc retention::critical_supply {steps} {
    if {$steps eq ""} {
        error "no retention steps"
    }
    set steps [lsort -real -decreasing -index 0 $steps]
    set lowest ""
    foreach step $steps {
        lassign $step supply survived
        if {!$survived} {
            if {$lowest eq ""} {
                error "retention fails at the highest supply, $supply V"
            }
            return $lowest
        }
        set lowest $supply
    }
    error "no retention failure down to $lowest V"
}
