#!/usr/bin/env tclsh
package require json

proc fail {message} {
    puts stderr "ctrl_spice: $message"
    exit 1
}

# yosys numbers nets from 2, so 0 and 1 are constants even after the JSON
# reader has turned "0" and "1" into plain numbers
proc is_net {bit} {
    return [expr {[string is integer -strict $bit] && $bit >= 2}]
}

proc bit_names {name entry} {
    set bits [dict get $entry bits]
    set width [llength $bits]
    if {$width == 1} {
        return [list $name]
    }
    set offset 0
    if {[dict exists $entry offset]} {
        set offset [dict get $entry offset]
    }
    set upto [expr {[dict exists $entry upto] && [dict get $entry upto]}]
    set names {}
    for {set position 0} {$position < $width} {incr position} {
        set index [expr {$upto ? $offset + $width - 1 - $position : $offset + $position}]
        lappend names "$name\[$index\]"
    }
    return $names
}

proc claim {node} {
    global taken
    set key [string tolower $node]
    if {[dict exists $taken $key]} {
        return 0
    }
    dict set taken $key 1
    return 1
}

proc node {bit} {
    global node_of
    if {![dict exists $node_of $bit]} {
        set name "n$bit"
        while {![claim $name]} {
            append name _
        }
        dict set node_of $bit $name
    }
    return [dict get $node_of $bit]
}

proc instance {cell type connections} {
    global kit_pins kit_devices supplies lines count transistors
    if {![dict exists $kit_pins $type]} {
        fail "cell $cell: $type is not in the kit SPICE"
    }
    set line "X$cell"
    foreach pin [dict get $kit_pins $type] {
        if {$pin in $supplies} {
            append line " $pin"
        } elseif {[dict exists $connections $pin]} {
            append line " [dict get $connections $pin]"
        } else {
            fail "cell $cell ($type): pin $pin is not connected"
        }
    }
    foreach pin [dict keys $connections] {
        if {$pin ni [dict get $kit_pins $type]} {
            fail "cell $cell ($type): pin $pin is not in the kit SPICE"
        }
    }
    lappend lines "$line $type"
    dict incr count $type
    incr transistors [dict get $kit_devices $type]
}

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist_file [file join $root build ctrl rf_ctrl.json]
set spice_file [file join $root build ctrl rf_ctrl.sp]
if {[llength $argv] > 2} {
    fail "usage: tclsh ctrl_spice.tcl ?netlist.json? ?output.sp?"
}
if {[llength $argv] >= 1} {
    set netlist_file [file normalize [lindex $argv 0]]
}
if {[llength $argv] == 2} {
    set spice_file [file normalize [lindex $argv 1]]
}
# the top module takes the netlist's name
set top [file rootname [file tail $netlist_file]]
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit_file $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set supplies {VDD VSS}

foreach file [list $netlist_file $kit_file] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}

# kit cells
set handle [open $kit_file]
set text [string map [list "\r" ""] [read $handle]]
close $handle
regsub -all {\n\+} $text " " text

set kit_pins [dict create]
set kit_devices [dict create]
set current ""
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} {
        continue
    }
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set current [lindex $words 1]
        dict set kit_pins $current [lrange $words 2 end]
        dict set kit_devices $current 0
    } elseif {$first eq ".ends"} {
        set current ""
    } elseif {$current ne "" && [regexp -nocase {^[mx]} $first]} {
        dict incr kit_devices $current
    }
}

# gate netlist
set handle [open $netlist_file]
if {[catch {json::json2dict [read $handle]} design]} {
    close $handle
    fail "$netlist_file is not valid JSON"
}
close $handle
if {![dict exists $design modules $top]} {
    fail "$netlist_file has no module $top"
}
set module [dict get $design modules $top]
foreach key {ports cells netnames} {
    if {![dict exists $module $key]} {
        dict set module $key {}
    }
}

# node names
set node_of [dict create]
set taken [dict create]
set aliases {}
set subckt_pins {}
set inputs {}
set outputs {}

# reserved names
foreach supply $supplies {
    claim $supply
}
claim 0

# subcircuit pins in the order the RTL declares them, buses most significant bit first
set ports [dict get $module ports]
set port_order [dict keys $ports]
if {[llength $port_order] == 0} {
    fail "$top has no ports"
}

set port_bits {}
foreach name $port_order {
    set port [dict get $ports $name]
    set direction [dict get $port direction]
    if {$direction ni {input output}} {
        fail "port $name is $direction, only input and output are supported"
    }
    set bits [dict get $port bits]
    set names [bit_names $name $port]

    for {set position [expr {[llength $bits] - 1}]} {$position >= 0} {incr position -1} {
        set node [lindex $names $position]
        if {![claim $node]} {
            fail "port $node clashes with another node when case is ignored"
        }
        lappend subckt_pins $node
        lappend port_bits $direction $node [lindex $bits $position]
    }
}

# inputs name their nets first, so an output that repeats a net gets a buffer
foreach wanted {input output} {
    foreach {direction node bit} $port_bits {
        if {$direction ne $wanted} {
            continue
        }
        if {$direction eq "input"} {
            if {![is_net $bit]} {
                fail "input $node is tied to '$bit'"
            }
            lappend inputs $bit
        } else {
            lappend outputs $node
        }
        if {[is_net $bit] && ![dict exists $node_of $bit]} {
            dict set node_of $bit $node
        } else {
            lappend aliases $node $bit
        }
    }
}

dict for {name net} [dict get $module netnames] {
    if {[dict exists $net hide_name] && [dict get $net hide_name]} {
        continue
    }
    regsub -all {[^A-Za-z0-9_]} [string trimleft $name \\] _ clean
    foreach bit [dict get $net bits] node [bit_names $clean $net] {
        if {[is_net $bit] && ![dict exists $node_of $bit] && [claim $node]} {
            dict set node_of $bit $node
        }
    }
}

# instances
set lines {}
set drivers [dict create]
foreach bit $inputs {
    dict set drivers $bit input
}
set loads {}
set count [dict create]
set transistors 0
set index 0

dict for {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    set label cell[incr index]
    if {![dict exists $cell port_directions]} {
        fail "cell $label: no pin directions for $type, read the Liberty before write_json"
    }
    set directions [dict get $cell port_directions]
    set connections [dict create]
    dict for {pin bits} [dict get $cell connections] {
        if {[llength $bits] != 1} {
            fail "cell $label ($type): pin $pin is [llength $bits] bits wide"
        }
        set bit [lindex $bits 0]
        if {![is_net $bit]} {
            if {$bit in {x z}} {
                fail "cell $label ($type): pin $pin is not connected"
            }
            fail "cell $label ($type): pin $pin is tied to $bit, map constants to tie cells"
        }
        if {[dict get $directions $pin] eq "output"} {
            if {[dict exists $drivers $bit]} {
                fail "cell $label ($type): pin $pin drives a net that is already driven"
            }
            dict set drivers $bit $label
        } else {
            lappend loads $bit "cell $label ($type) pin $pin"
        }
        dict set connections $pin [node $bit]
    }
    instance $label $type $connections
}

# port aliases
foreach {port bit} $aliases {
    if {$bit eq "1"} {
        instance tie[incr index] sg13g2_tiehi [dict create L_HI $port]
    } elseif {$bit eq "0"} {
        instance tie[incr index] sg13g2_tielo [dict create L_LO $port]
    } elseif {[is_net $bit]} {
        instance buffer[incr index] sg13g2_buf_1 [dict create A [node $bit] X $port]
        lappend loads $bit "buffer to port $port"
    } else {
        fail "port $port is not connected"
    }
}
dict for {bit node} $node_of {
    if {$node in $outputs && ![dict exists $drivers $bit]} {
        fail "output $node has no driver"
    }
}
foreach {bit load} $loads {
    if {![dict exists $drivers $bit]} {
        fail "$load: net [node $bit] has no driver"
    }
}

# write
file mkdir [file dirname $spice_file]
set handle [open $spice_file w]
puts $handle "* generated by scripts/ctrl_spice.tcl from [file tail $netlist_file], do not edit"
puts $handle ""
puts $handle ".subckt $top [join [concat $subckt_pins $supplies]]"
foreach line $lines {
    puts $handle $line
}
puts $handle ".ends $top"
close $handle

set cells 0
foreach type [lsort [dict keys $count]] {
    incr cells [dict get $count $type]
}
puts "ctrl_spice: wrote $spice_file with $cells cells and $transistors transistors"
foreach type [lsort [dict keys $count]] {
    puts [format "  %-20s %4d" $type [dict get $count $type]]
}
