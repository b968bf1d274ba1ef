# wiring capacitance on RWL0 and RBL, extracted column against the schematic's wire loads
#   tclsh layout/wire_caps.tcl EXTRACTED CORE WIRE
# with the extracted rf_column, rf_core and rf_column_wire (the share of one column)

namespace eval wire_caps {
    variable scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# logical lines of a SPICE file, continuations joined, comments dropped
proc wire_caps::read_lines {path} {
    if {![file exists $path]} {error "$path not found"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {continue}
        regsub {\s\$.*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {error "$path: garbled continuation line"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# a SPICE number such as 1f, 0.2fF, 57f or 1.5e-15, in farads
proc wire_caps::value {text} {
    variable scale
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[afpnum])?f?$} $text -> number unit]} {
        error "garbled value '$text'"
    }
    set unit [string tolower $unit]
    if {$unit eq "meg"} {return [expr {$number * 1e6}]}
    if {$unit eq ""} {return [expr {double($number)}]}
    return [expr {$number * [dict get $scale $unit]}]
}

# capacitors as {node node farads}, in one subcircuit or at the top level
proc wire_caps::capacitors {lines {subckt ""}} {
    set inside [expr {$subckt eq ""}]
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subckt]
            continue
        }
        if {$first eq ".ends"} {
            set inside [expr {$subckt eq ""}]
            continue
        }
        if {!$inside} {continue}
        switch -glob -- $first {
            c* {
                if {[llength $words] < 4} {error "garbled capacitor: $line"}
                set text [lindex $words 3]
                regsub -nocase {^c=} $text {} text
                lappend found [list [lindex $words 1] [lindex $words 2] [value $text]]
            }
            x* {
                if {[lsearch -nocase $words cparasitic] != 3} {continue}
                if {![regexp -nocase {\mc=(\S+)} $line -> text]} {error "capacitor without a value: $line"}
                lappend found [list [lindex $words 1] [lindex $words 2] [value $text]]
            }
        }
    }
    return $found
}

# every capacitor that touches the net, counted once
proc wire_caps::total {capacitors net} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        set on_a [string equal -nocase $a $net]
        set on_b [string equal -nocase $b $net]
        if {$on_a != $on_b} {set sum [expr {$sum + $farads}]}
    }
    return $sum
}

# instances of a subcircuit, anywhere in the file
proc wire_caps::instances {lines subckt} {
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string equal -nocase [lindex $words end] $subckt]} {
            incr count
        }
    }
    return $count
}

# {net extracted_fF share_fF array_extracted_fF array_schematic_fF} for RWL0 and RBL
proc wire_caps::report {extracted core wire} {
    set column [capacitors [read_lines $extracted] rf_column]
    set share [capacitors [read_lines $wire] rf_column_wire]
    set core_lines [read_lines $core]
    set columns [instances $core_lines rf_column]
    if {$columns == 0} {error "$core holds no rf_column"}
    set direct [capacitors $core_lines rf_core]
    set rows {}
    foreach {net repeat} {RWL0 1 RBL 0} {
        set drawn [expr {[total $column $net] * 1e15}]
        set estimate [expr {[total $share $net] * 1e15}]
        if {$drawn <= 0} {error "$extracted has no capacitance on $net"}
        if {$estimate <= 0} {error "$wire has no wire load on $net"}
        if {$repeat} {
            # a wordline crosses every column, and rf_core may add its own wire from the decoder;
            # a schematic column carries the share that rf_column_wire estimates
            set other [expr {[total $direct $net] * 1e15}]
            lappend rows [list $net $drawn $estimate \
                [expr {$columns * $drawn + $other}] [expr {$columns * $estimate + $other}]]
        } else {
            lappend rows [list $net $drawn $estimate $drawn $estimate]
        }
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh layout/wire_caps.tcl EXTRACTED CORE WIRE"
        exit 2
    }
    if {[catch {wire_caps::report {*}$argv} rows]} {
        puts stderr "wire_caps: $rows"
        exit 1
    }
    puts "wiring capacitance, fF      one column              whole net"
    puts "net                  extracted  schematic    extracted  schematic"
    foreach row $rows {
        puts [format "%-18s %11.2f %10.2f %12.2f %10.2f" {*}$row]
    }
}
