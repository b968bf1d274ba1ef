source [file join [file dirname [info script]] vectors.tcl]

namespace eval modelbench {
    # parameters of rosmid_model, in the order of its parameter list
    variable names {T_WCONTROL T_RCONTROL T_DECODE T_BITLINE T_OUTPUT T_PRECHARGE T_WRITE
        T_RELEASE STROBE_MARGIN E_READ E_WRITE V_REFERENCE V_CRITICAL}
    # rosmid32_model adds the select path and the multiplexer
    variable names32 [concat $names {T_SELECT T_OUTMUX}]
}

# Parameter override list of rosmid_model (or of rosmid32_model with the names32 list),
# included into the testbench's instance.
proc modelbench::parameters {values {names ""}} {
    if {$names eq ""} {
        set names $modelbench::names
    }
    set lines {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model parameter $name was not measured"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "model parameter $name is '$value', not a number"
        }
        lappend lines [format "    .%s(%.6g)" $name $value]
    }
    foreach name [dict keys $values] {
        if {$name ni $names} {
            error "the model has no parameter $name"
        }
    }
    return [join $lines ",\n"]\n
}

# Timed pin changes of a cycle file as one initial block, at the same times as the
# SPICE stimulus, ending one period after the last edge.
proc modelbench::stimulus {vectors supply} {
    set changes [vectors::changes $vectors $vectors::ramp]
    set events {}
    dict for {pin list} $changes {
        switch -regexp -matchvar match -- $pin {
            {^clk$} {set targets {wclk rclk}}
            {^(waddr|raddr|wdata)([0-9]+)$} {set targets [list "[lindex $match 1]\[[lindex $match 2]\]"]}
            default {set targets [list $pin]}
        }
        foreach {time bit} $list {
            foreach target $targets {
                lappend events [list $time "$target = 1'b$bit;"]
            }
        }
    }
    set end [expr {[vectors::edge $vectors [llength [dict get $vectors cycles]]] + [dict get $vectors period]}]
    lappend events [list $end "finish_run();"]

    set lines [list "initial begin" "  vdd = $supply;"]
    set now 0.0
    foreach event [lsort -real -index 0 $events] {
        lassign $event time statement
        if {$time > $now} {
            lappend lines [format "  #%.4f;" [expr {$time - $now}]]
            set now $time
        }
        lappend lines "  $statement"
    }
    lappend lines "end"
    return [join $lines \n]\n
}

# Named figures printed as 'name = value' lines of a log, each exactly once.
proc modelbench::figures {text names} {
    set result [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $values] != 2} {
            error "the log has [expr {[llength $values] / 2}] lines of $name, expected one"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Hierarchical names of the schematic column as the extracted column spells them.
proc modelbench::column_nodes {text netlist} {
    if {![regexp -line {^\.subckt rf_column } $netlist]} {
        error "rf_column is not in the netlist"
    }
    if {![regexp -nocase {\mxc15_q\M} $netlist]} {
        return $text
    }
    regsub -all {\m(xone)\.(x[a-z0-9]+)\.([a-z0-9]+)\M} $text {\1.\2_\3} text
    return $text
}

# Per cent error of the model against the transistors.
proc modelbench::error_pct {model transistor} {
    if {![string is double -strict $model] || ![string is double -strict $transistor] || $transistor <= 0} {
        error "cannot compare a model access of '$model' ns with a transistor access of '$transistor' ns"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# The cycles with every read but the one of cycle KEEP disabled, so that a read is timed alone.
proc modelbench::only_read {vectors keep} {
    set cycles [dict get $vectors cycles]
    if {![string is integer -strict $keep] || $keep < 0 || $keep >= [llength $cycles]
            || ![dict get [lindex $cycles $keep] ren]} {
        error "cycle $keep has no read to time"
    }
    set result {}
    set index 0
    foreach cycle $cycles {
        if {$index != $keep} {
            dict set cycle ren 0
        }
        lappend result $cycle
        incr index
    }
    dict set vectors cycles $result
    return $vectors
}
