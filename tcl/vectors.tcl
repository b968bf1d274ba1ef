namespace eval vectors {
    # rise and fall time of every pin source, in ns
    variable ramp 0.05
}

# Reads a cycle file: 'period NS', 'start NS', one 'cycle WEN WADDR WDATA REN RADDR EXPECT' line a cycle,
# optional 'reset CYCLE OFFSET WIDTH' lines that pull RST_N low OFFSET ns after that cycle's edge,
# optional 'pause CYCLE NS' lines that stop both clocks for NS ahead of that cycle's edge,
# optional 'preload WORD DATA' lines that start the bench with DATA stored in WORD, an optional
# 'asleep NS' line that holds SLEEP high from time zero, so that the operating point is the sleep
# one, and optional 'sleep CYCLE OFFSET WIDTH' lines that raise SLEEP OFFSET ns after that
# cycle's edge for WIDTH ns. A 'netlist critical' line names the critical-row-and-column netlist,
# whose load columns keep only the cells of the first and last word of each bank.
# A file for rosmid32 starts with 'words 32', which adds the fifth address bit and BIST_EN (held
# low). There, 'bank param' drives the fifth bit of both ports from the deck parameter bank, and
# 'move CYCLE OFFSET RADDR' moves the read address pins OFFSET ns after that cycle's edge, and
# 'bist CYCLE' raises BIST_EN with that cycle's pins.
proc vectors::read {path} {
    if {![file readable $path]} {
        error "vector file $path is missing"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    # the word count sets the address range, so it is read ahead of the cycles
    set result [dict create cycles {} resets {} pauses {} words 16 moves {} preloads {} sleeps {}]
    set number 0
    set found 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[lindex $line 0] eq "words"} {
            if {[llength $line] != 2 || [lindex $line 1] ni {16 32} || [incr found] > 1} {
                error "$path:$number: bad words line"
            }
            dict set result words [lindex $line 1]
        }
    }
    set top [expr {[dict get $result words] - 1}]

    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $line 0]
        switch -- $key {
            words {}
            bank {
                if {[llength $line] != 2 || [lindex $line 1] ne "param" || $top != 31
                        || [dict exists $result bank]} {
                    error "$path:$number: bad bank line"
                }
                dict set result bank param
            }
            bist {
                set cycle [lindex $line 1]
                if {[llength $line] != 2 || $top != 31 || ![string is integer -strict $cycle] || $cycle < 0
                        || [dict exists $result bist]} {
                    error "$path:$number: bad bist line"
                }
                dict set result bist $cycle
            }
            move {
                lassign [lrange $line 1 end] cycle offset raddr
                if {[llength $line] != 4 || $top != 31 || ![string is integer -strict $cycle] || $cycle < 0
                        || ![string is double -strict $offset] || $offset <= 0
                        || [dict exists $result moves $cycle]} {
                    error "$path:$number: bad move line"
                }
                dict set result moves $cycle [list $offset [vectors::word $path $number $raddr $top 10]]
            }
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
                    dict set cycle waddr [vectors::word $path $number $waddr $top 10]
                    dict set cycle wdata [vectors::word $path $number $wdata 0xffff 16]
                }
                if {$ren} {
                    dict set cycle raddr [vectors::word $path $number $raddr $top 10]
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
            preload {
                lassign [lrange $line 1 end] word data
                if {[llength $line] != 3} {
                    error "$path:$number: bad preload line"
                }
                set word [vectors::word $path $number $word $top 10]
                if {[dict exists $result preloads $word]} {
                    error "$path:$number: word $word is preloaded twice"
                }
                dict set result preloads $word [vectors::word $path $number $data 0xffff 16]
            }
            netlist {
                if {[llength $line] != 2 || [lindex $line 1] ne "critical" || [dict exists $result netlist]} {
                    error "$path:$number: bad netlist line"
                }
                dict set result netlist critical
            }
            asleep {
                set value [lindex $line 1]
                if {[llength $line] != 2 || ![string is double -strict $value] || $value <= 0
                        || [dict exists $result asleep]} {
                    error "$path:$number: bad asleep line"
                }
                dict set result asleep $value
            }
            sleep {
                lassign [lrange $line 1 end] cycle offset width
                if {[llength $line] != 4 || ![string is integer -strict $cycle] || $cycle < 0
                        || ![string is double -strict $offset] || $offset < 0
                        || ![string is double -strict $width] || $width <= 0} {
                    error "$path:$number: bad sleep line"
                }
                dict lappend result sleeps [list $cycle $offset $width]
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
    if {[dict exists $result bank]} {
        foreach cycle [dict get $result cycles] {
            foreach field {waddr raddr} {
                if {[dict exists $cycle $field] && [dict get $cycle $field] > 15} {
                    error "$path: with the bank from the parameter, addresses stop at 15"
                }
            }
        }
        if {[dict size [dict get $result moves]] > 0} {
            error "$path: a move line needs the bank on the pins"
        }
    }
    if {[dict exists $result bist] && [dict get $result bist] >= $count} {
        error "$path: bist [dict get $result bist] names no cycle"
    }
    set period [dict get $result period]
    dict for {cycle move} [dict get $result moves] {
        if {$cycle >= $count || [lindex $move 0] >= $period / 2.0} {
            error "$path: move $cycle $move does not fall in the first half of its cycle"
        }
    }
    if {[dict exists $result netlist]} {
        foreach word [dict keys [dict get $result preloads]] {
            if {$word % 16 != 0 && $word % 16 != 15} {
                error "$path: the critical-row netlist holds no cells of word $word"
            }
        }
    }
    if {[dict exists $result asleep] && [dict get $result asleep] >= [dict get $result start]} {
        error "$path: SLEEP must fall before the first edge"
    }
    set previous [expr {[dict exists $result asleep] ? [dict get $result asleep] : -inf}]
    foreach sleep [dict get $result sleeps] {
        lassign $sleep cycle offset width
        if {$cycle >= $count} {
            error "$path: sleep $sleep names no cycle"
        }
        set at [expr {[vectors::edge $result $cycle] + $offset}]
        if {$at <= $previous} {
            error "$path: sleep lines must be in time order"
        }
        set previous [expr {$at + $width}]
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

# Stem of the node names of the cell that holds a bit of a word, to which q and qb are added. In
# the flat netlist of the extracted column the nodes are named like xc3_q, and in a schematic
# column like xc3.q, so a bench that preloads cells of the whole macro must run with the
# extracted column. In the critical-row netlist only column 0 of each bank is drawn.
proc vectors::cell {vectors word bit} {
    set critical [dict exists $vectors netlist]
    if {[dict get $vectors words] == 32} {
        set core "xdut.xbanks.xbank[expr {$word / 16}]"
    } else {
        set core [expr {$critical ? "xcore" : "xdut.xcore"}]
    }
    set stem "$core.xcol$bit.xc[expr {$word % 16}]"
    return [expr {$critical && $bit != 0 ? "$stem." : "${stem}_"}]
}

# preloaded cells as a list of cell path and stored bit, word by word from bit 0
proc vectors::stored {vectors} {
    set result {}
    foreach word [lsort -integer [dict keys [dict get $vectors preloads]]] {
        set data [dict get $vectors preloads $word]
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend result [vectors::cell $vectors $word $bit] [expr {($data >> $bit) & 1}]
        }
    }
    return $result
}

# address bits of a file
proc vectors::bits {vectors} {
    return [expr {[dict get $vectors words] == 32 ? 5 : 4}]
}

# data and enable pins, in the order of the bench decks
proc vectors::pins {{bits 4}} {
    set pins {wen ren}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend pins waddr$bit raddr$bit
    }
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend pins wdata$bit
    }
    if {$bits == 5} {
        lappend pins bist_en
    }
    return $pins
}

# Pin levels over time as a dict of pin -> {time bit time bit ...} in ns, from time zero. Each
# cycle's pins change half a period before its edge, and ramp ns is the least time after zero.
proc vectors::changes {vectors ramp} {
    set period [dict get $vectors period]
    set cycles [dict get $vectors cycles]
    set bits [vectors::bits $vectors]
    foreach pin [vectors::pins $bits] {
        set changes($pin) [list 0 0]
    }

    # The bank bits of a bench that takes its bank from a parameter hold the level 'bank',
    # which the stimulus writes as that parameter times the supply.
    set banked [dict exists $vectors bank]
    if {$banked} {
        set bits 4
        set changes(waddr4) [list 0 bank]
        set changes(raddr4) [list 0 bank]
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
        if {[dict exists $vectors bist] && [dict get $vectors bist] == $index} {
            lappend changes(bist_en) $change 1
        }
        lappend changes(wen) $change [dict get $cycle wen]
        lappend changes(ren) $change [dict get $cycle ren]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend changes(waddr$bit) $change [expr {([dict get $state waddr] >> $bit) & 1}]
            lappend changes(raddr$bit) $change [expr {([dict get $state raddr] >> $bit) & 1}]
        }
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend changes(wdata$bit) $change [expr {([dict get $state wdata] >> $bit) & 1}]
        }

        # read address moved just after the edge, held until the next cycle's change
        if {[dict exists $vectors moves $index]} {
            lassign [dict get $vectors moves $index] offset raddr
            set moved [expr {[vectors::edge $vectors $index] + $offset}]
            dict set state raddr $raddr
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend changes(raddr$bit) $moved [expr {($raddr >> $bit) & 1}]
            }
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
    if {[dict exists $vectors asleep]} {
        set changes(sleep) [list 0 1 [dict get $vectors asleep] 0]
    } else {
        set changes(sleep) [list 0 0]
    }
    foreach sleep [dict get $vectors sleeps] {
        lassign $sleep index offset width
        set high [expr {[vectors::edge $vectors $index] + $offset}]
        lappend changes(sleep) $high 1 [expr {$high + $width}] 0
    }
    foreach reset [dict get $vectors resets] {
        lassign $reset index offset width
        set low [expr {[vectors::edge $vectors $index] + $offset}]
        lappend changes(rst_n) $low 0 [expr {$low + $width}] 1
    }
    return [array get changes]
}
