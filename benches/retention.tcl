source [file join [file dirname [info script]] .. tcl cellbench.tcl]
source [file join [file dirname [info script]] .. tcl retention.tcl]

set cells {q1_1 q1_0 q0_1 q0_0}
set runs 0

# write and read at 1.2 V, hold for 1 us at the step's supply
proc retention_run {cell supplies} {
    global cells runs
    set tag retention_[incr runs]
    set data [file join [cellbench::setting DIR] $tag.txt]
    file delete $data
    set library [cellbench::mismatch_library]

    set follow "0 1.2 5n 1.2 6n {hold} 1006n {hold} 1007n 1.2"
    set lines [list "* rf_cell retention at low supply" ".include \"[cellbench::setting HEADER]\""]
    lappend lines ".option method=gear reltol=1e-4" ".param hold=[lindex $supplies 0]"
    foreach set {q1 q0} {
        lappend lines [rfcell::derive $cell rf_cell_$set closed $set 2.5 $library]
    }
    lappend lines "vsup vdd 0 pwl($follow)" \
        "vhigh bl_high 0 pwl($follow)" \
        "vlow bl_low 0 pwl(0 1.2 0.5n 1.2 0.55n 0 3.5n 0 3.55n 1.2 5n 1.2 6n {hold} 1006n {hold} 1007n 1.2)" \
        "vwwl wwl 0 pwl(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0)" \
        "vrwl rwl 0 pwl(0 0 1010n 0 1010.05n 1.2)" \
        "vpre pre 0 1.2"

    # Each cell starts from the inverse of its data, so the write must flip it.
    foreach name $cells {
        lassign [split $name _] set value
        set true [expr {$value ? "bl_high" : "bl_low"}]
        set false [expr {$value ? "bl_low" : "bl_high"}]
        set wiring [dict create wbl wbl_$name wblb wblb_$name wwl wwl_$name \
            rbl rbl_$name rwl rwl_$name vdd vdd vss 0]
        lappend lines [cellbench::instance $cell x$name $wiring [list q_$name qb_$name] rf_cell_$set] \
            "rwbl_$name $true wbl_$name 1k" "rwblb_$name $false wblb_$name 1k" \
            "rwwl_$name wwl wwl_$name 1k" "rrwl_$name rwl rwl_$name 1k" \
            "rpre_$name pre rbl_$name 100k" "cbl_$name rbl_$name 0 5f" \
            [format ".ic v(q_%s)=%g v(qb_%s)=%g" $name [expr {$value ? 0 : 1.2}] $name [expr {$value ? 1.2 : 0}]]
    }

    lappend lines .control
    foreach supply $supplies {
        lappend lines "alterparam hold=$supply" reset "tran 1n 1014n"
        set values {}
        foreach name $cells {
            lappend lines "meas tran rbl_$name find v(rbl_$name) at=1013n"
            lappend values "\$&rbl_$name"
        }
        lappend lines "echo \"step $supply [join $values]\" >> $tag.txt" "destroy all"
    }
    lappend lines .endc .end
    cellbench::ngspice [cellbench::write $tag.sp [join $lines \n]\n]
    return [retention::read_steps $data [llength $cells]]
}

set cell [cellbench::cell]
set critical [cellbench::critical_supplies $cell]
set vcrit [lindex [butterfly::worse $critical] 1]

# every step from 0.90 to 0.30 V, then on down until a cell fails
set supplies {}
for {set millivolts 900} {$millivolts >= 300} {incr millivolts -10} {
    lappend supplies [expr {$millivolts / 1000.0}]
}
set expected {0 1 0 1}
set steps [retention::survivals [retention_run $cell $supplies] $expected 0.6]
set millivolts 290
while {[lsearch -index 1 $steps 0] < 0 && $millivolts >= 50} {
    set supplies {}
    for {set count 0} {$count < 5 && $millivolts >= 50} {incr count} {
        lappend supplies [expr {$millivolts / 1000.0}]
        incr millivolts -10
    }
    lappend steps {*}[retention::survivals [retention_run $cell $supplies] $expected 0.6]
}
foreach step $steps {
    cellbench::note "hold at [lindex $step 0] V: [expr {[lindex $step 1] ? "kept" : "lost"}]"
}

set vret [retention::critical_supply $steps]
cellbench::figure vret_v $vret
cellbench::figure vcrit_v $vcrit
cellbench::figure match_mv [expr {abs($vret - $vcrit) * 1e3}]
