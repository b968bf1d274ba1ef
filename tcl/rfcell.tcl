namespace eval rfcell {
    variable roles {pu_q pd_q pu_qb pd_qb pg_q pg_qb}

    # gate offset signs that shrink the lobe of the stored value Q=1, write bitlines high
    variable signs {pu_q 1 pd_q 1 pu_qb -1 pd_qb -1 pg_q -1 pg_qb 1}

    # Signs that oppose writing 0 over a stored Q=1 through WBL: the latch holds
    # Q high harder, its QB inverter trips lower, and both pass gates are weak.
    variable write_signs {pu_q -1 pd_q -1 pu_qb 1 pd_qb 1 pg_q -1 pg_qb -1}
}

proc rfcell::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*$} \
            $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc rfcell::read_subckt {path name} {
    if {![file readable $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path]
    set text [string tolower [read $channel]]
    close $channel

    # join continuation lines and drop comments
    set lines {}
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set name [string tolower $name]
    set ports {}
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 2
            break
        }
        lappend body $line
    }
    if {$inside == 0} {
        error "subcircuit $name not found in $path"
    }
    if {$inside == 1} {
        error "subcircuit $name has no .ends in $path"
    }

    set devices {}
    set others {}
    foreach line $body {
        if {[string index $line 0] in {x m}} {
            set device [parse_device $line]
            if {$device ne ""} {
                lappend devices $device
                continue
            }
        }
        lappend others $line
    }
    return [dict create name $name ports $ports devices $devices others $others]
}

proc rfcell::parse_device {line} {
    set words [regexp -all -inline {\S+} $line]
    set position 1
    while {$position < [llength $words] && [string first = [lindex $words $position]] < 0} {
        incr position
    }
    set model [lindex $words [expr {$position - 1}]]
    if {![regexp {nmos|pmos} $model type]} {
        return ""
    }
    set nets [lrange $words 1 [expr {$position - 2}]]
    if {[llength $nets] != 4} {
        error "garbled device line, expected drain gate source bulk: $line"
    }
    set params {}
    foreach word [lrange $words $position end] {
        if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "garbled parameter '$word' in: $line"
        }
        dict set params $key $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "device without $key: $line"
        }
        number [dict get $params $key]
    }
    lassign $nets drain gate source bulk
    return [dict create name [lindex $words 0] type $type model $model \
        drain $drain gate $gate source $source bulk $bulk params $params]
}

proc rfcell::device_line {device} {
    set words [list [dict get $device name]]
    foreach pin {drain gate source bulk} {
        lappend words [dict get $device $pin]
    }
    lappend words [dict get $device model]
    dict for {key value} [dict get $device params] {
        lappend words $key=$value
    }
    return [join $words]
}

proc rfcell::other_end {device net} {
    set drain [dict get $device drain]
    set source [dict get $device source]
    if {$drain eq $net} {
        return $source
    }
    if {$source eq $net} {
        return $drain
    }
    return ""
}

proc rfcell::find_roles {cell} {
    set ports [dict get $cell ports]
    foreach port {vdd vss wwl wbl wblb} {
        if {$port ni $ports} {
            error "[dict get $cell name] has no port $port"
        }
    }

    # inverter halves, keyed by output and input
    set halves {}
    foreach device [dict get $cell devices] {
        set rail [expr {[dict get $device type] eq "pmos" ? "vdd" : "vss"}]
        set output [other_end $device $rail]
        set input [dict get $device gate]
        if {$output eq "" || $output in $ports || $input in $ports || $output eq $input} {
            continue
        }
        dict lappend halves "$output $input [dict get $device type]" [dict get $device name]
    }

    set pairs {}
    foreach key [dict keys $halves] {
        lassign $key output input
        set complete 1
        foreach probe [list "$output $input" "$input $output"] {
            foreach type {pmos nmos} {
                if {![dict exists $halves "$probe $type"]} {
                    set complete 0
                }
            }
        }
        if {$complete} {
            lappend pairs [lsort [list $output $input]]
        }
    }
    set pairs [lsort -unique $pairs]
    if {[llength $pairs] != 1} {
        error "expected one cross-coupled pair in [dict get $cell name], found [llength $pairs]"
    }
    set pair [lindex $pairs 0]

    # pass gates name the storage nodes
    set found {}
    foreach device [dict get $cell devices] {
        if {[dict get $device type] ne "nmos" || [dict get $device gate] ne "wwl"} {
            continue
        }
        foreach {bitline side} {wbl q wblb qb} {
            set node [other_end $device $bitline]
            if {$node in $pair} {
                dict lappend found pg_$side [dict get $device name]
                dict lappend found $side $node
            }
        }
    }
    foreach key {q qb pg_q pg_qb} {
        if {![dict exists $found $key] || [llength [dict get $found $key]] != 1} {
            error "no single write pass gate for $key in [dict get $cell name]"
        }
    }
    set q [dict get $found q]
    set qb [dict get $found qb]
    if {$q eq $qb} {
        error "both write pass gates reach $q in [dict get $cell name]"
    }

    set roles [dict create q $q qb $qb pg_q [dict get $found pg_q] pg_qb [dict get $found pg_qb]]
    foreach {role output input type} [list pu_q $q $qb pmos pd_q $q $qb nmos pu_qb $qb $q pmos pd_qb $qb $q nmos] {
        set names [dict get $halves "$output $input $type"]
        if {[llength $names] != 1} {
            error "$role is split over [llength $names] devices in [dict get $cell name]"
        }
        dict set roles $role [lindex $names 0]
    }
    return $roles
}

proc rfcell::mismatch_coefficient {path model} {
    if {![file readable $path]} {
        error "mismatch library not found: $path"
    }
    regsub {^sg13_} $model sg13g2_ stem
    set wanted ${stem}_delvto_mm
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s+(\S+)\s*=\s*(\S+)} $line -> key value] && [string equal -nocase $key $wanted]} {
            return [number $value]
        }
    }
    error "$wanted not found in $path"
}

# sigma of the threshold voltage in V, after Pelgrom with W and L in um
proc rfcell::sigma_vt {path device} {
    set params [dict get $device params]
    set width [expr {[number [dict get $params w]] * 1e6}]
    set length [expr {[number [dict get $params l]] * 1e6}]
    set multiplier [expr {[dict exists $params m] ? [number [dict get $params m]] : 1}]
    set coefficient [mismatch_coefficient $path [dict get $device model]]
    return [expr {$coefficient / sqrt($multiplier * $width * $length)}]
}

proc rfcell::device {cell name} {
    foreach device [dict get $cell devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name in [dict get $cell name]"
}

# Gate offsets in V by role, positive raises the gate. A pass gate pulls its
# storage node toward its bitline, so with the write bitlines low the pass
# gate signs reverse and the strong one drains the stored 1.
proc rfcell::offsets {cell lobe scale path {bitlines high}} {
    variable signs
    set flip [dict get {q1 1 q0 -1} $lobe]
    if {$bitlines ni {high low}} {
        error "bitlines must be high or low, not $bitlines"
    }
    set roles [find_roles $cell]
    set result {}
    dict for {role sign} $signs {
        if {$bitlines eq "low" && $role in {pg_q pg_qb}} {
            set sign [expr {-$sign}]
        }
        set device [device $cell [dict get $roles $role]]
        dict set result $role [expr {$flip * $sign * $scale * [sigma_vt $path $device]}]
    }
    return $result
}

proc rfcell::derive {cell name loop lobe scale path {bitlines high}} {
    if {$loop ni {open closed}} {
        error "loop must be open or closed, not $loop"
    }
    return [derive_offsets $cell $name $loop [offsets $cell $lobe $scale $path $bitlines]]
}

# gate offsets in V by role against a write of 0 over Q=1
proc rfcell::write_offsets {cell scale path} {
    variable write_signs
    set roles [find_roles $cell]
    set result {}
    dict for {role sign} $write_signs {
        set device [device $cell [dict get $roles $role]]
        dict set result $role [expr {$sign * $scale * [sigma_vt $path $device]}]
    }
    return $result
}

# The offset cell for a given dict of gate offsets by role. Every derived
# cell, hold or write, is built here from the product netlist.
proc rfcell::derive_offsets {cell name loop offsets} {
    variable roles
    if {$loop ni {open closed}} {
        error "loop must be open or closed, not $loop"
    }
    foreach role $roles {
        if {![dict exists $offsets $role]} {
            error "no offset for $role"
        }
    }
    set found [find_roles $cell]
    set q [dict get $found q]
    set qb [dict get $found qb]

    set nets {}
    foreach device [dict get $cell devices] {
        foreach pin {drain gate source bulk} {
            lappend nets [dict get $device $pin]
        }
    }
    set fresh {qb_in q_in}
    foreach role $roles {
        lappend fresh g_$role
    }
    foreach net $fresh {
        if {$net in $nets || $net in [dict get $cell ports]} {
            error "net $net already used in [dict get $cell name]"
        }
    }

    set ports [concat [dict get $cell ports] $q $qb]
    if {$loop eq "open"} {
        lappend ports qb_in q_in
    }
    set lines [list ".subckt $name [join $ports]"]
    set by_name [dict create]
    foreach role $roles {
        dict set by_name [dict get $found $role] $role
    }
    foreach device [dict get $cell devices] {
        set role [expr {[dict exists $by_name [dict get $device name]] ? [dict get $by_name [dict get $device name]] : ""}]
        if {$role ne ""} {
            set drive [dict get $device gate]
            if {$loop eq "open" && $role in {pu_q pd_q}} {
                set drive qb_in
            } elseif {$loop eq "open" && $role in {pu_qb pd_qb}} {
                set drive q_in
            }
            lappend lines [format "v_%s g_%s %s dc %.6f" $role $role $drive [dict get $offsets $role]]
            dict set device gate g_$role
        }
        lappend lines [device_line $device]
    }
    lappend lines {*}[dict get $cell others]
    lappend lines ".ends $name"
    return [join $lines \n]\n
}
