namespace eval logicsim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# work folder of a bench, the one signoff gives it or build/NAME
proc logicsim::folder {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build $name]
    }
    file mkdir $folder
    return $folder
}

proc logicsim::source_path {path} {
    variable root
    set path [file join $root $path]
    if {![file isfile $path]} {
        error "missing source $path"
    }
    return $path
}

# Verilog models of the kit's standard cells
proc logicsim::cell_models {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set models {}
    foreach name {sg13g2_stdcell.v sg13g2_udp.v} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            error "missing cell models $path"
        }
        lappend models $path
    }
    return $models
}

# Runs a command with its output in log, and fails on a non-zero exit or a signal.
proc logicsim::run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        set tail [logicsim::tail $log]
        switch -- [lindex $code 0] {
            CHILDSTATUS {error "[lindex $args 0] exited with status [lindex $code 2], see $log\n$tail"}
            CHILDKILLED {error "[lindex $args 0] was killed by [lindex $code 2], see $log\n$tail"}
            default {error "[lindex $args 0] failed: $message"}
        }
    }
}

proc logicsim::tail {path {count 10}} {
    if {![file isfile $path]} {
        return ""
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# Includes are looked for beside the file that includes them, not in the working folder.
proc logicsim::compile {folder program sources} {
    set output [file join $folder $program.vvp]
    file delete $output
    run_logged [file join $folder $program.compile.log] iverilog -g2012 -grelative-include -o $output {*}$sources
    if {![file isfile $output]} {
        error "iverilog wrote no $output"
    }
    return $output
}

# log text of a finished simulation
proc logicsim::simulate {folder program} {
    set log [file join $folder $program.log]
    file delete $log
    run_logged $log vvp -n [file join $folder $program.vvp]
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# The count printed once as 'name = N' at the end of a simulation. A log without the
# line, with it twice or with anything but a count is an error, never zero.
proc logicsim::figure {text name} {
    set lines [regexp -all -inline -line "^$name\\s*=.*$" $text]
    if {[llength $lines] == 0} {
        error "the log has no '$name' line, so the simulation did not reach its end"
    }
    if {[llength $lines] > 1} {
        error "the log has [llength $lines] '$name' lines"
    }
    if {![regexp "^$name = (\[0-9\]+)\\s*$" [lindex $lines 0] -> value]} {
        error "garbled summary line: [lindex $lines 0]"
    }
    return [scan $value %d]
}

# bench lines worth a look, echoed to stderr so that stdout holds the figure alone
proc logicsim::report {text pattern} {
    foreach line [split $text \n] {
        if {[string match $pattern $line]} {
            puts stderr $line
        }
    }
}

# Fault coverage of a bench as a dict of class to {caught injected}, from the lines
# caught_CLASS and injected_CLASS and their totals. A class without faults, a count
# above its injected faults or totals that are not the sums are errors.
proc logicsim::coverage {text classes} {
    set result [dict create]
    set caught_sum 0
    set injected_sum 0
    foreach class $classes {
        set caught [figure $text caught_$class]
        set injected [figure $text injected_$class]
        if {$injected == 0} {
            error "no fault of class $class was injected"
        }
        if {$caught > $injected} {
            error "$caught faults of class $class caught of $injected injected"
        }
        dict set result $class [list $caught $injected]
        incr caught_sum $caught
        incr injected_sum $injected
    }
    if {[figure $text caught_total] != $caught_sum || [figure $text injected_total] != $injected_sum} {
        error "the totals are not the sums of the classes"
    }
    dict set result total [list $caught_sum $injected_sum]
    return $result
}

# Kit cells that hold state, known by the timing-check notifier of their models
proc logicsim::state_cells {} {
    set cells {}
    set module ""
    set channel [open [lindex [logicsim::cell_models] 0]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*module\s+(\w+)} $line -> name]} {
            set module $name
        } elseif {[regexp {^\s*reg\s+notifier\s*;} $line] && $module ne ""} {
            lappend cells $module
        }
    }
    close $channel
    if {[llength $cells] == 0} {
        error "no kit cell model holds a notifier"
    }
    return $cells
}

# Instance names of the state-holding kit cells of a netlist, in file order
proc logicsim::flops {netlist {cells ""}} {
    if {$cells eq ""} {
        set cells [logicsim::state_cells]
    }
    if {![file isfile $netlist]} {
        error "missing netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set names {}
    set instances [regexp -all -inline -line {^\s*(sg13g2_\w+)\s+(\S+)\s*\($} $text]
    foreach {match cell name} $instances {
        if {$cell ni $cells} {
            continue
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "$netlist: instance name $name of $cell is not a plain identifier"
        }
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "$netlist holds no flip-flop"
    }
    return $names
}

# Source of the module logic_state of a reset test. Its task lose(bits) leaves each
# register unknown and counts its bits. A register is {variable PATH}, an RTL variable
# that is forced to X and released, or {flop PATH}, a kit cell whose notifier is changed.
proc logicsim::state_module {registers} {
    set lines [list "module logic_state;" "" "  task automatic lose(output int bits);"]
    lappend lines "    bits = 0;"
    foreach register $registers {
        lassign $register kind path
        switch -- $kind {
            variable {
                lappend lines "    force $path = 'x;" "    release $path;"
                lappend lines "    bits += \$bits($path);"
            }
            flop {
                lappend lines "    $path.notifier = $path.notifier !== 1'b1;" "    bits += 1;"
            }
            default {
                error "unknown register kind $kind"
            }
        }
    }
    if {[llength $registers] == 0} {
        error "no register to lose"
    }
    lappend lines "  endtask" "" "endmodule"
    return [join $lines \n]\n
}

proc logicsim::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the RTL and the netlist of a reset test, each with the state module that puts its
# registers into an unknown state while asleep, and prints the unknown outputs of both. The RTL's
# register list must hold every flip-flop of the netlist, so both must lose the same number of bits.
proc logicsim::reset_designs {folder rtl gate} {
    set unknown 0
    set lost {}
    foreach {program sources registers} [concat $rtl $gate] {
        set state [file join $folder $program.state.sv]
        logicsim::write $state [logicsim::state_module $registers]
        logicsim::compile $folder $program [list {*}$sources $state]
        set log [logicsim::simulate $folder $program]
        set count [logicsim::figure $log unknown_outputs]
        if {$count > 0} {
            puts stderr "$program:"
            logicsim::report $log UNKNOWN*
        }
        incr unknown $count
        lappend lost [logicsim::figure $log registers_lost]
    }
    lassign $lost rtl_lost gate_lost
    if {$rtl_lost == 0 || $rtl_lost != $gate_lost} {
        error "the sleep lost $rtl_lost register bits of the RTL and $gate_lost of the netlist"
    }
    puts "unknown_outputs = $unknown"
}
