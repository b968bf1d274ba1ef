source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] vectors.tcl]

namespace eval readout {}

# cycle edges in seconds, as the waveforms are
proc readout::edge {vectors index} {
    return [expr {[vectors::edge $vectors $index] * 1e-9}]
}

proc readout::wave {waves name} {
    if {[dict exists $waves $name]} {
        return [dict get $waves $name]
    }
    foreach key [dict keys $waves] {
        if {$key eq $name || [string match *.$name $key]} {
            return [dict get $waves $key]
        }
    }
    error "no waveform named $name"
}

# RCLK (or another clock) at the macro pin crossing half supply, for cycle index (one extra
# edge ends the run).
proc readout::clock_edge {vectors waves vdd index {clock rclk}} {
    set period [expr {[dict get $vectors period] * 1e-9}]
    set nominal [readout::edge $vectors $index]
    set hits [wave::crossings [readout::wave $waves $clock] [expr {$vdd / 2.0}] rise \
        [expr {$nominal - $period / 2.0}] [expr {$nominal + $period / 2.0}]]
    if {[llength $hits] != 1} {
        error "$clock has [llength $hits] rising edges near [format %.4g [expr {$nominal * 1e9}]] ns"
    }
    return [lindex $hits 0]
}

proc readout::bit_level {waves vdd bit at} {
    set value [wave::sample [readout::wave $waves rdata$bit] $at]
    if {$value >= 0.9 * $vdd} {
        return 1
    }
    if {$value <= 0.1 * $vdd} {
        return 0
    }
    return x
}

# Times of a wave's crossings of a level, both ways, between two times, earliest first.
proc readout::either_way {wave level from to} {
    return [lsort -real [concat [wave::crossings $wave $level rise $from $to] \
        [wave::crossings $wave $level fall $from $to]]]
}

# RDATA crossings of half supply, both ways, between a read's clock edge and the next.
proc readout::crossings {waves vdd bit from to} {
    return [llength [readout::either_way [readout::wave $waves rdata$bit] [expr {$vdd / 2.0}] $from $to]]
}

# Word checks (address and expected data) whose every read returned every bit right.
# A read is judged at the next clock edge, just before another read could move RDATA.
# With once set, a read also fails when any bit crosses half supply more than once, because a
# select that moves before or after the new data would show the other bank's word for a while.
proc readout::words_passed {vectors waves vdd {once 0}} {
    set checks [dict create]
    set index 0
    foreach cycle [dict get $vectors cycles] {
        if {[dict get $cycle ren]} {
            set key [list [dict get $cycle raddr] [dict get $cycle expect]]
            set at [readout::clock_edge $vectors $waves $vdd [expr {$index + 1}]]
            if {$once} {
                set start [readout::clock_edge $vectors $waves $vdd $index]
            }
            set good 1
            for {set bit 0} {$bit < 16} {incr bit} {
                set expected [expr {([dict get $cycle expect] >> $bit) & 1}]
                if {[readout::bit_level $waves $vdd $bit $at] ne $expected} {
                    set good 0
                }
                if {$once && [readout::crossings $waves $vdd $bit $start $at] > 1} {
                    set good 0
                }
            }
            if {![dict exists $checks $key]} {
                dict set checks $key 1
            }
            if {!$good} {
                dict set checks $key 0
            }
        }
        incr index
    }
    set passed 0
    dict for {key good} $checks {
        incr passed $good
    }
    return $passed
}

# Bits of reads that crossed half supply more than once before the next clock edge.
proc readout::double_crossings {vectors waves vdd} {
    set count 0
    set index 0
    foreach cycle [dict get $vectors cycles] {
        if {[dict get $cycle ren]} {
            set start [readout::clock_edge $vectors $waves $vdd $index]
            set end [readout::clock_edge $vectors $waves $vdd [expr {$index + 1}]]
            for {set bit 0} {$bit < 16} {incr bit} {
                if {[readout::crossings $waves $vdd $bit $start $end] > 1} {
                    incr count
                }
            }
        }
        incr index
    }
    return $count
}

# Latest RDATA bit to reach half supply after RCLK, over every read, in ns.
# Only bits that must change are timed. A bit that fails to change fails its word check instead.
proc readout::access_ns {vectors waves vdd} {
    set worst ""
    set index 0
    foreach cycle [dict get $vectors cycles] {
        if {[dict get $cycle ren]} {
            set start [readout::clock_edge $vectors $waves $vdd $index]
            set end [readout::clock_edge $vectors $waves $vdd [expr {$index + 1}]]
            for {set bit 0} {$bit < 16} {incr bit} {
                set expected [expr {([dict get $cycle expect] >> $bit) & 1}]
                set before [readout::bit_level $waves $vdd $bit $start]
                if {$before eq $expected} {
                    continue
                }
                set hits [wave::crossings [readout::wave $waves rdata$bit] [expr {$vdd / 2.0}] \
                    [expr {$expected ? "rise" : "fall"}] $start $end]
                if {[llength $hits] == 0} {
                    continue
                }
                set delay [expr {([lindex $hits 0] - $start) * 1e9}]
                if {$worst eq "" || $delay > $worst} {
                    set worst $delay
                }
            }
        }
        incr index
    }
    if {$worst eq ""} {
        error "no read changed an output bit, so no access time was measured"
    }
    return $worst
}

# Spare of the output select over the new bank's data, in ns (design review B5). In each read
# that changes bank, the select crosses half supply once at the input of its buffer (seld) and
# once at the multiplexer (selb), and every output of the new bank's register (dout0_N or dout1_N)
# that moves in that read crosses it before. The spare is the lag of the select at the multiplexer
# behind the last of those outputs, less one gate delay, which is taken as the delay of the kit
# buffer that drives the select lines in the same read: a gate at the corner's process, supply and
# temperature, on the select path itself. Above zero, the select moves at least one gate delay
# after the new data, so RDATA turns once. (Lag less that delay is the select at the buffer input
# behind the data.) The first read of the run follows the reset and changes no bank. The smallest
# spare over the run is returned.
proc readout::select_spare_ns {vectors waves vdd} {
    set level [expr {$vdd / 2.0}]
    set spares {}
    set previous ""
    set index 0
    foreach cycle [dict get $vectors cycles] {
        if {![dict get $cycle ren]} {
            incr index
            continue
        }
        set bank [expr {[dict get $cycle raddr] >> 4}]
        if {$previous ne "" && $bank != $previous} {
            set start [readout::clock_edge $vectors $waves $vdd $index]
            set end [readout::clock_edge $vectors $waves $vdd [expr {$index + 1}]]
            set times {}
            foreach node {seld selb} {
                set moves [readout::either_way [readout::wave $waves $node] $level $start $end]
                if {[llength $moves] != 1} {
                    error "$node crossed half supply [llength $moves] times in the read of cycle $index, which changes bank"
                }
                lappend times [lindex $moves 0]
            }
            lassign $times buffered moved
            set gate [expr {($moved - $buffered) * 1e9}]
            for {set bit 0} {$bit < 16} {incr bit} {
                set hits [readout::either_way [readout::wave $waves dout${bank}_$bit] $level $start $end]
                if {[llength $hits] > 0} {
                    lappend spares [expr {($moved - [lindex $hits end]) * 1e9 - $gate}]
                }
            }
        }
        set previous $bank
        incr index
    }
    if {[llength $spares] == 0} {
        error "no read that changes bank moved an output of the new bank, so the select was not timed"
    }
    return [tcl::mathfunc::min {*}$spares]
}

# Written wordline falling through 10% of supply to the first write bitline rising through 10%, in ns.
# Only writes whose wordline was saved are timed.
proc readout::release_margin_ns {vectors waves vdd} {
    set bitlines {}
    foreach key [dict keys $waves] {
        if {[regexp {(^|\.)wblb?[0-9]*$} $key]} {
            lappend bitlines [dict get $waves $key]
        }
    }
    if {[llength $bitlines] == 0} {
        error "no write bitline was saved"
    }
    set worst ""
    set index 0
    foreach cycle [dict get $vectors cycles] {
        if {[dict get $cycle wen]} {
            if {[catch {readout::wave $waves wwl[dict get $cycle waddr]} wordline]} {
                incr index
                continue
            }
            set start [readout::edge $vectors $index]
            set end [readout::edge $vectors [expr {$index + 1}]]
            set level [expr {0.1 * $vdd}]
            set closed [wave::crossings $wordline $level fall $start $end]
            if {[llength $closed] != 1} {
                error "wordline of word [dict get $cycle waddr] fell [llength $closed] times in its cycle"
            }
            set first ""
            foreach bitline $bitlines {
                foreach hit [wave::crossings $bitline $level rise $start $end] {
                    if {$first eq "" || $hit < $first} {
                        set first $hit
                    }
                }
            }
            if {$first eq ""} {
                error "no write bitline was released in the write of cycle $index"
            }
            set margin [expr {($first - [lindex $closed 0]) * 1e9}]
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
        incr index
    }
    if {$worst eq ""} {
        error "no write had its wordline saved"
    }
    return $worst
}

# Latest end of each bank's self-timed loops, from the clock edge at the macro pin to the return
# (wdone0, wdone1, rdone0, rdone1) falling through half supply, in ns, as a dict keyed by port
# and bank. A return that has not fallen two periods after its edge ends nothing, so it fails.
proc readout::loop_ends {vectors waves vdd} {
    set period [expr {[dict get $vectors period] * 1e-9}]
    set level [expr {$vdd / 2.0}]
    set ends [dict create]
    set index 0
    foreach cycle [dict get $vectors cycles] {
        foreach {port enable address clock return} {write wen waddr wclk wdone read ren raddr rclk rdone} {
            if {![dict get $cycle $enable]} {
                continue
            }
            set bank [expr {[dict get $cycle $address] >> 4}]
            set start [readout::clock_edge $vectors $waves $vdd $index $clock]
            set wave [readout::wave $waves $return$bank]
            set rise [lindex [wave::crossings $wave $level rise $start [expr {$start + $period}]] 0]
            if {$rise eq ""} {
                error "$return$bank did not rise in the $port of cycle $index"
            }
            set fall [lindex [wave::crossings $wave $level fall $rise [expr {$start + 2.0 * $period}]] 0]
            if {$fall eq ""} {
                error "$return$bank did not fall within two periods of the $port of cycle $index"
            }
            set end [expr {($fall - $start) * 1e9}]
            if {![dict exists $ends $port $bank] || $end > [dict get $ends $port $bank]} {
                dict set ends $port $bank $end
            }
        }
        incr index
    }
    return $ends
}

# Largest difference between the two banks' latest loop ends, over the write and read ports, in ns.
proc readout::loop_skew_ns {vectors waves vdd} {
    set ends [readout::loop_ends $vectors $waves $vdd]
    set worst ""
    foreach port {write read} {
        foreach bank {0 1} {
            if {![dict exists $ends $port $bank]} {
                error "no $port of bank $bank, so its loop was not timed"
            }
        }
        set skew [expr {abs([dict get $ends $port 1] - [dict get $ends $port 0])}]
        if {$worst eq "" || $skew > $worst} {
            set worst $skew
        }
    }
    return $worst
}

# Preloaded cells that hold their stored bit at the last saved time: the node that stores the
# bit at or above 90% of supply and its complement at or below 10%. With a word given, only the
# cells of that word are counted.
proc readout::cells_held {vectors waves vdd {word {}}} {
    set stored [vectors::stored $vectors]
    if {$word ne ""} {
        if {![dict exists $vectors preloads $word]} {
            error "word $word is not preloaded"
        }
        set data [dict get $vectors preloads $word]
        set stored {}
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend stored [vectors::cell $vectors $word $bit] [expr {($data >> $bit) & 1}]
        }
    }
    if {[llength $stored] == 0} {
        error "no word is preloaded"
    }
    set held 0
    foreach {cell bit} $stored {
        set q [lindex [readout::wave $waves ${cell}q] 1 end]
        set qb [lindex [readout::wave $waves ${cell}qb] 1 end]
        if {$bit} {
            set good [expr {$q >= 0.9 * $vdd && $qb <= 0.1 * $vdd}]
        } else {
            set good [expr {$qb >= 0.9 * $vdd && $q <= 0.1 * $vdd}]
        }
        incr held $good
    }
    return $held
}

# An ngspice log that shows a preload or an operating point that did not take. ngspice drops an
# .ic on a node that does not exist with a warning, and a failed operating point becomes a
# transient one that can leave latches between their states. A deck whose transient starts from
# its initial conditions ('uic') takes no operating point, and ngspice says so.
proc readout::check_log {path} {
    if {![file readable $path]} {
        error "simulator log $path is missing"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    foreach {pattern problem} {
        "*IC on non-existent node*" "an .ic names a node that does not exist"
        "*Transient op started*" "the operating point failed and a transient one was taken"
    } {
        if {[string match $pattern $text]} {
            error "$path: $problem"
        }
    }
    if {![string match "*Initial Transient Solution*" $text]
            && ![string match "*Operating point simulation skipped by 'uic'*" $text]} {
        error "$path shows no operating point"
    }
}

# Wake time: SLEEP falling through half supply to the later of CLAMP falling and the internal
# reset rising through half supply, in ns. Each edge must be found exactly once after SLEEP falls.
proc readout::wake_ns {waves vdd} {
    set half [expr {$vdd / 2.0}]
    set falls [wave::crossings [readout::wave $waves sleep] $half fall]
    if {[llength $falls] != 1} {
        error "SLEEP falls [llength $falls] times"
    }
    set from [lindex $falls 0]
    set release $from
    foreach {name direction} {clamp fall rst_int_n rise} {
        set hits [wave::crossings [readout::wave $waves $name] $half $direction $from]
        if {[llength $hits] != 1} {
            error "[string toupper $name] crosses half supply [llength $hits] times after SLEEP falls"
        }
        set release [expr {max($release, [lindex $hits 0])}]
    }
    return [expr {($release - $from) * 1e9}]
}

# Highest level, in mV, that any saved wordline reaches between two times in seconds, leaving
# out the wordlines that a bench opens on purpose (names matched as glob patterns).
proc readout::wordline_mv {waves from to {skip {}}} {
    set peak -inf
    set found 0
    dict for {name wave} $waves {
        if {![regexp {(^|\.)[rw]wl([0-9]+|d[01]?)$} $name]} {
            continue
        }
        set open 0
        foreach pattern $skip {
            if {[string match $pattern $name]} {
                set open 1
            }
        }
        if {$open} {
            continue
        }
        incr found
        foreach time [lindex $wave 0] value [lindex $wave 1] {
            if {$time >= $from && $time <= $to && $value > $peak} {
                set peak $value
            }
        }
    }
    if {$found == 0 || $peak == -inf} {
        error "no wordline was saved between [format %.4g [expr {$from * 1e9}]] and [format %.4g [expr {$to * 1e9}]] ns"
    }
    return [expr {$peak * 1e3}]
}

# Largest droop, in mV below the supply, of every saved rail of one name (vddr, vddw, vddl or
# vddo, in any bank) from a time in seconds to the end.
proc readout::droop_mv {waves vdd rail from} {
    set lowest inf
    set found 0
    dict for {name wave} $waves {
        if {![regexp "(^|\\.)$rail\$" $name]} {
            continue
        }
        incr found
        foreach time [lindex $wave 0] value [lindex $wave 1] {
            if {$time >= $from && $value < $lowest} {
                set lowest $value
            }
        }
    }
    if {$found == 0 || $lowest == inf} {
        error "no $rail rail was saved after [format %.4g [expr {$from * 1e9}]] ns"
    }
    return [expr {($vdd - $lowest) * 1e3}]
}
