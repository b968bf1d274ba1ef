namespace eval vectors {
    # rise and fall time of every pin source, in ns
    variable ramp 0.05
}

# Reads a cycle file: 'period NS', 'start NS', one 'cycle WEN WADDR WDATA REN RADDR EXPECT' line a cycle,
# optional 'reset CYCLE OFFSET WIDTH' lines that pull RST_N low OFFSET ns after that cycle's edge,
# and optional 'pause CYCLE NS' lines that stop both clocks for NS ahead of that cycle's edge.
proc vectors::read {path} {
    if {![file readable $path]} {
        error "vector file $path is missing"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set result [dict create cycles {} resets {} pauses {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $line 0]
        switch -- $key {
            period - start {
                set value [lindex $line 1]
                if {[llength $line] != 2 || ![string is double -strict $value] || $value <= 0} {
                    error "$path:$number: bad $key line"
                }
                dict set result $key $value
            }
            cycle {
                if {[llength $line] != 7} {
                    error "$path:$number: a cycle needs six fields"
                }
                lassign [lrange $line 1 end] wen waddr wdata ren raddr expect
                set cycle [dict create wen $wen ren $ren]
                if {$wen ni {0 1} || $ren ni {0 1}} {
                    error "$path:$number: enables must be 0 or 1"
                }
                if {$wen} {
                    dict set cycle waddr [vectors::word $path $number $waddr 15 10]
                    dict set cycle wdata [vectors::word $path $number $wdata 0xffff 16]
                }
                if {$ren} {
                    dict set cycle raddr [vectors::word $path $number $raddr 15 10]
                    dict set cycle expect [vectors::word $path $number $expect 0xffff 16]
                    if {$wen && [dict get $cycle raddr] == [dict get $cycle waddr]} {
                        error "$path:$number: a read and a write in one cycle must go to different words"
                    }
                }
                dict lappend result cycles $cycle
            }
            reset {
                lassign [lrange $line 1 end] cycle offset width
                if {[llength $line] != 4 || ![string is integer -strict $cycle] || $cycle < 0
                        || ![string is double -strict $offset] || ![string is double -strict $width]
                        || $width <= 0} {
                    error "$path:$number: bad reset line"
                }
                dict lappend result resets [list $cycle $offset $width]
            }
            pause {
                lassign [lrange $line 1 end] cycle length
                if {[llength $line] != 3 || ![string is integer -strict $cycle] || $cycle < 1
                        || ![string is double -strict $length] || $length <= 0
                        || [dict exists $result pauses $cycle]} {
                    error "$path:$number: bad pause line"
                }
                dict set result pauses $cycle $length
            }
            default {
                error "$path:$number: unknown line '$key'"
            }
        }
    }
    foreach key {period start} {
        if {![dict exists $result $key]} {
            error "$path has no $key line"
        }
    }
    set count [llength [dict get $result cycles]]
    if {$count == 0} {
        error "$path has no cycle"
    }
    dict for {cycle length} [dict get $result pauses] {
        if {$cycle >= $count} {
            error "$path: pause before cycle $cycle, which does not exist"
        }
    }
    set previous -inf
    foreach reset [dict get $result resets] {
        lassign $reset cycle offset width
        if {$cycle >= $count || $offset < 0} {
            error "$path: reset $reset does not end inside its cycle"
        }
        set at [expr {[vectors::edge $result $cycle] + $offset}]
        if {$at <= $previous} {
            error "$path: reset lines must be in time order"
        }
        set previous [expr {$at + $width}]
        if {$previous >= [vectors::edge $result [expr {$cycle + 1}]]} {
            error "$path: reset $reset does not end inside its cycle"
        }
    }
    return $result
}

proc vectors::word {path number text limit base} {
    if {$base == 16} {
        set ok [regexp {^[0-9a-fA-F]{1,4}$} $text]
        set value [expr {$ok ? "0x$text" : 0}]
    } else {
        set ok [regexp {^[0-9]{1,2}$} $text]
        set value [expr {$ok ? [scan $text %d] : 0}]
    }
    if {!$ok || $value > $limit} {
        error "$path:$number: bad field '$text'"
    }
    return [expr {$value}]
}

# Rising clock edge of cycle index, at the source.
proc vectors::edge {vectors index} {
    set edge [expr {[dict get $vectors start] + $index * [dict get $vectors period]}]
    dict for {cycle length} [dict get $vectors pauses] {
        if {$cycle <= $index} {
            set edge [expr {$edge + $length}]
        }
    }
    return $edge
}

# data and enable pins, in the order of the bench decks
proc vectors::pins {} {
    set pins {wen ren}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend pins waddr$bit raddr$bit
    }
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend pins wdata$bit
    }
    return $pins
}

# Pin levels over time as a dict of pin -> {time bit time bit ...} in ns, from time zero. Each
# cycle's pins change half a period before its edge, and ramp ns is the least time after zero.
proc vectors::changes {vectors ramp} {
    set period [dict get $vectors period]
    set cycles [dict get $vectors cycles]
    foreach pin [vectors::pins] {
        set changes($pin) [list 0 0]
    }

    set state [dict create waddr 0 wdata 0 raddr 0]
    set index 0
    foreach cycle $cycles {
        # a first cycle longer than its lead-in changes its pins just after time zero
        set change [expr {max([vectors::edge $vectors $index] - $period / 2.0, 2 * $ramp)}]
        foreach field {waddr wdata raddr} {
            if {[dict exists $cycle $field]} {
                dict set state $field [dict get $cycle $field]
            }
        }
        lappend changes(wen) $change [dict get $cycle wen]
        lappend changes(ren) $change [dict get $cycle ren]
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend changes(waddr$bit) $change [expr {([dict get $state waddr] >> $bit) & 1}]
            lappend changes(raddr$bit) $change [expr {([dict get $state raddr] >> $bit) & 1}]
        }
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend changes(wdata$bit) $change [expr {([dict get $state wdata] >> $bit) & 1}]
        }
        incr index
    }

    # one clock source for both ports, reset released early in the first cycle
    set clock [list 0 0]
    for {set index 0} {$index <= [llength $cycles]} {incr index} {
        set edge [vectors::edge $vectors $index]
        lappend clock $edge 1 [expr {$edge + $period / 2.0}] 0
    }
    set changes(clk) $clock
    set changes(rst_n) [list 0 0 [expr {0.4 * [dict get $vectors start]}] 1]
    foreach reset [dict get $vectors resets] {
        lassign $reset index offset width
        set low [expr {[vectors::edge $vectors $index] + $offset}]
        lappend changes(rst_n) $low 0 [expr {$low + $width}] 1
    }
    return [array get changes]
}
