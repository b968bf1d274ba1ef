source [file join [file dirname [info script]] rfcell.tcl]
source [file join [file dirname [info script]] butterfly.tcl]
source [file join [file dirname [info script]] writability.tcl]

namespace eval cellbench {
    variable runs 0
}

# Hold bias of the cell ports. Asleep the write bitlines float, and low is
# the lowest level they can settle to.
proc cellbench::hold {bitlines} {
    if {$bitlines ni {high low}} {
        error "bitlines must be high or low, not $bitlines"
    }
    set level [dict get {high vdd low 0} $bitlines]
    return [list wbl $level wblb $level wwl 0 rbl vdd rwl 0 vdd vdd vss 0]
}

proc cellbench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc cellbench::mismatch_library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
}

proc cellbench::cell {} {
    return [rfcell::read_subckt [setting NETLIST] rf_cell]
}

proc cellbench::write {name text} {
    set path [file join [setting DIR] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc cellbench::note {text} {
    puts stderr $text
}

# Runs one deck in the work folder and returns its log. Every analysis
# must have run, so any error or convergence message fails the bench,
# except lines that match one of the accepted patterns.
proc cellbench::ngspice {deck {accepted {}}} {
    set log [file rootname $deck].log
    set here [pwd]
    cd [setting DIR]
    set status [catch {exec ngspice -b [file tail $deck] >& [file tail $log]} message]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set known 0
        foreach pattern $accepted {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {!$known && [regexp -nocase {error|fail|too small|singular|abort} $line]} {
            error "ngspice on $deck: $line"
        }
    }
    return $text
}

proc cellbench::instance {cell name wiring nets subckt} {
    set line [list $name]
    foreach port [dict get $cell ports] {
        if {![dict exists $wiring $port]} {
            error "no connection for port $port of [dict get $cell name]"
        }
        lappend line [dict get $wiring $port]
    }
    return [join [concat $line $nets $subckt]]
}

# Both inverters of a cell share the swept input, so that a cell with kit
# mismatch gives both curves from one draw. The sweep stops half a step
# past the supply because rounding can otherwise drop the last point.
proc cellbench::butterfly_sweep {cell sets scale supplies {bitlines high}} {
    variable runs
    set wiring [hold $bitlines]
    set tag butterfly_[incr runs]
    set library [mismatch_library]

    set lines [list "* rf_cell open-loop butterfly" ".include \"[setting HEADER]\""]
    foreach set $sets {
        lappend lines [rfcell::derive $cell rf_cell_$set open $set $scale $library $bitlines]
    }
    lappend lines "vsup vdd 0 dc [lindex $supplies 0]" "vin in 0 dc 0"
    set probes {}
    foreach set $sets {
        lappend lines [instance $cell x$set $wiring [list q_$set qb_$set in in] rf_cell_$set]
        lappend probes v(q_$set) v(qb_$set)
    }
    lappend lines .control "set wr_singlescale"
    set files {}
    foreach supply $supplies {
        set file [format "%s_%d.txt" $tag [llength $files]]
        file delete [file join [setting DIR] $file]
        lappend files $file
        lappend lines "alter vsup dc=$supply" \
            [format "dc vin 0 %.9g %.9g" [expr {$supply * 1.0025}] [expr {$supply / 200.0}]] \
            "wrdata $file v(vdd) [join $probes]" "destroy all"
    }
    lappend lines .endc .end
    ngspice [write $tag.sp [join $lines \n]\n]

    set result {}
    foreach supply $supplies file $files {
        lappend result [butterfly::read_sweep [file join [setting DIR] $file] $supply $sets]
    }
    return $result
}

proc cellbench::critical_supplies {cell {bitlines high}} {
    set supplies {}
    for {set millivolts 1200} {$millivolts >= 50} {incr millivolts -10} {
        lappend supplies [expr {$millivolts / 1000.0}]
    }
    return [butterfly::critical_supplies [list cellbench::lobe_sweep $cell $bitlines] $supplies 1e-3]
}

proc cellbench::lobe_sweep {cell bitlines supplies} {
    return [butterfly_sweep $cell {q1 q0} 2.5 $supplies $bitlines]
}

# Static write of 0 over a stored 1: WWL and WBLB at the supply while WBL
# falls from the supply to 0 V in 1 mV steps. The offsets oppose the write.
proc cellbench::write_trip {cell scale} {
    variable runs
    set tag writability_[incr runs]
    set supply [setting VDD]
    set offsets [rfcell::write_offsets $cell $scale [mismatch_library]]
    set wiring {wbl wbl wblb vdd wwl vdd rbl vdd rwl 0 vdd vdd vss 0}
    set file $tag.txt
    file delete [file join [setting DIR] $file]
    set lines [list "* rf_cell static write trip" ".include \"[setting HEADER]\"" \
        [rfcell::derive_offsets $cell rf_cell_write closed $offsets] \
        "vsup vdd 0 dc $supply" "vwbl wbl 0 dc $supply" \
        [instance $cell xcell $wiring {q qb} rf_cell_write] \
        ".nodeset v(q)=$supply v(qb)=0" \
        .control "set wr_singlescale" \
        "dc vwbl $supply 0 -1m" \
        "wrdata $file v(vdd) v(q) v(qb)" \
        .endc .end]
    ngspice [write $tag.sp [join $lines \n]\n]

    set points [writability::read_sweep [file join [setting DIR] $file] $supply]
    return [writability::trip $points]
}

proc cellbench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
