# usage: tclsh scripts/raised_source.tcl [BASE_UA]
#        tclsh scripts/raised_source.tcl leak|awake|butterfly
# The first form writes copies of the cell, the columns and rf_core whose cells sit on a source
# rail VSSC of their own, with a footer and a clamp for each bank, under build/study/raised, runs
# the study's benches through signoff one at a time, and prints their figures with the CPU of each
# run. BASE_UA is rosmid32's sleep current from its standby bench at ff, from which the sleep
# current with the raised rail is estimated. The second form is the command of one of the
# study's benches, run by signoff.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cellbench.tcl]

namespace eval raised {
    variable root $::root
    variable study [file join $::root build study raised]
    variable size 16
}

proc raised::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc raised::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# footer and clamp of one bank
proc raised::source_block {} {
    return [join {
        {* rf_source: footer and clamp of one bank's cell source rail}
        {.subckt rf_source VSSC ON_WEAK_N VDD VSS}
        {XFOOT VSSC FOOT_ON VSS VSS sg13_lv_nmos w=32u l=0.13u $ a read of 16 ones sinks 1.6 mA at ff, -20 C, which 19 ohm turn into the 30 mV of droop allowed on the switched rails}
        {XCLAMP VSSC VSSC VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ diode: beside the footer's off current it holds VSSC near 0.24 V on the bank's leakage at ff, 85 C, and lower where the cells leak less}
        {XDRIVE FOOT_ON ON_WEAK_N VDD VSS sg13g2_inv_1 $ on VDD, so the footer turns on with the weak headers at wake and off with them on entry}
        {.ends rf_source}
    } \n]\n
}

# Cell with a source pin: every NMOS with source and body on VSS moves its source to VSSC,
# and the bodies stay on the substrate.
proc raised::source_cell {text} {
    set result {}
    set inside 0
    set moved 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+rf_cell\s} $line]} {
            if {![regsub -nocase {\s(VSS)\s*$} $line { VSSC \1} line]} {
                error "rf_cell does not end its ports with VSS: $line"
            }
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 2
        } elseif {$inside == 1} {
            incr moved [regsub -nocase {^(X\S+\s+\S+\s+\S+\s+)VSS(\s+VSS\s+sg13_lv_nmos\s)} $line {\1VSSC\2} line]
        }
        lappend result $line
    }
    if {$inside != 2} {
        error "no complete rf_cell subcircuit"
    }
    if {$moved == 0} {
        error "rf_cell has no NMOS with its source on VSS"
    }
    return [join $result \n]
}

# VSSC added ahead of the last port VSS of the named subcircuits and of every instance of the
# named cells
proc raised::thread {text subckts cells} {
    set result {}
    set found {}
    set instances 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] in $subckts} {
            if {[lindex $words end] ne "VSS"} {
                error "[lindex $words 1] does not end its ports with VSS"
            }
            set line "[join [lrange $words 0 end-1]] VSSC VSS"
            lappend found [lindex $words 1]
        } elseif {[string match -nocase x* [lindex $words 0]] && [lindex $words end] in $cells} {
            if {[lindex $words end-1] ne "VSS"} {
                error "instance [lindex $words 0] has no VSS ahead of its cell"
            }
            set line "[join [lrange $words 0 end-2]] VSSC VSS [lindex $words end]"
            incr instances
        }
        lappend result $line
    }
    foreach subckt $subckts {
        if {$subckt ni $found} {
            error "no subcircuit $subckt"
        }
    }
    if {$instances == 0} {
        error "no instance of [join $cells { or }]"
    }
    return [join $result \n]
}

# rf_core with VSSC brought out, so that the sag bench can observe and preset it
proc raised::core {text} {
    set text [thread $text rf_core rf_column]
    set block "\n* cells' source rail\nXSOURCE VSSC ON_WEAK_N VDD VSS rf_source\n.ends rf_core"
    if {[regsub -line {^\.ends rf_core$} $text $block text] != 1} {
        error "rf_core has no single .ends line"
    }
    return $text
}

# one exact replacement in a copied file
proc raised::edit {text old new} {
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        error "expected one copy of: $old"
    }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

# One bank of 16 columns, each on floating bitlines of its own, holding the checkerboard of the
# standby benches (cell of row r and column c stores 1 when r + c is odd) or another pattern.
proc raised::bank {name source {pattern {}} {wordlines {}}} {
    variable size
    set lines {}
    set levels {}
    for {set column 0} {$column < $size} {incr column} {
        for {set row 0} {$row < $size} {incr row} {
            set wwl [expr {[dict exists $wordlines wwl$row] ? [dict get $wordlines wwl$row] : 0}]
            set rwl [expr {[dict exists $wordlines rwl$row] ? [dict get $wordlines rwl$row] : 0}]
            lappend lines "x${name}${column}_$row wbl_$name$column wblb_$name$column $wwl\
                rbl_$name$column $rwl vdd_$name $source 0 rf_cell"
            set value [expr {[dict exists $pattern $row] ? [dict get $pattern $row] : ($row + $column) % 2}]
            set q [expr {$value ? "{vdd}" : 0}]
            set qb [expr {$value ? 0 : "{vdd}"}]
            lappend levels "v(x${name}${column}_$row.q)=$q v(x${name}${column}_$row.qb)=$qb"
        }
    }
    return [list $lines $levels]
}

# Sleep: two banks on floating bitlines with every wordline at 0 V, one with the cells' sources
# on VSS and one on VSSC with the footer off. The transient starts from the operating point, and
# its first and last 2 ns show whether that point was steady.
proc raised::leak_deck {} {
    variable study
    lassign [bank z 0] zero_lines zero_levels
    lassign [bank r vssc] raised_lines raised_levels
    set lines [list "* sleep current of one bank's cells, sources on VSS and raised" \
        ".include \"[cellbench::setting HEADER]\"" ".include \"[cellbench::setting NETLIST]\"" \
        ".include \"[file join $study rf_source.sp]\"" \
        "vzero vdd_z 0 {vdd}" "vraised vdd_r 0 {vdd}" "vsource vdd_s 0 {vdd}" "von on 0 {vdd}" \
        "xsource vssc on vdd_s 0 rf_source" {*}$zero_lines {*}$raised_lines]
    foreach level [concat $zero_levels $raised_levels] {
        lappend lines ".nodeset $level"
    }
    lappend lines ".options klu" ".control" "set num_threads=1" "tran 100p 20n" \
        "meas tran zero_start avg i(vzero) from=0 to=2n" "meas tran zero_end avg i(vzero) from=18n to=20n" \
        "meas tran raised_start avg i(vraised) from=0 to=2n" "meas tran raised_end avg i(vraised) from=18n to=20n" \
        "meas tran drive_end avg i(vsource) from=18n to=20n" "meas tran rail_end find v(vssc) at=20n" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Awake: a read of row 0, which stores ones in every column, then a write that inverts row 1,
# on two banks with the same wordlines, one with the sources on VSS and one on VSSC through the
# footer. Bitlines carry their wire load, and the write bitlines are driven through 1 kohm.
proc raised::awake_deck {} {
    variable study
    variable size
    set half [expr {[cellbench::setting VDD] / 2.0}]
    set pattern {0 1}
    set wordlines {wwl1 wwl1 rwl0 rwl0}
    lassign [bank z 0 $pattern $wordlines] zero_lines zero_levels
    lassign [bank r vssc $pattern $wordlines] raised_lines raised_levels
    set lines [list "* read and write through the footer of the cells' source rail" \
        ".include \"[cellbench::setting HEADER]\"" ".include \"[cellbench::setting NETLIST]\"" \
        ".include \"[file join $study rf_source.sp]\"" \
        "vzero vdd_z 0 {vdd}" "vraised vdd_r 0 {vdd}" "vsource vdd_s 0 {vdd}" "von on 0 0" \
        "xsource vssc on vdd_s 0 rf_source" \
        "vrwl rwl0 0 PWL(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0)" \
        "vwwl wwl1 0 PWL(0 0 4.1n 0 4.15n {vdd} 5.1n {vdd} 5.15n 0)" {*}$zero_lines {*}$raised_lines]
    for {set column 0} {$column < $size} {incr column} {
        set written [expr {1 - ($column + 1) % 2}]
        lappend lines "vd$column d$column 0 PWL(0 {vdd} 4n {vdd} 4.05n [expr {$written ? "{vdd}" : 0}])" \
            "vdb$column db$column 0 PWL(0 {vdd} 4n {vdd} 4.05n [expr {$written ? 0 : "{vdd}"}])"
        foreach bank {z r} {
            lappend lines "rd_$bank$column d$column wbl_$bank$column 1k" \
                "rdb_$bank$column db$column wblb_$bank$column 1k" \
                "cw_$bank$column wbl_$bank$column 0 18.5f" "cwb_$bank$column wblb_$bank$column 0 8f" \
                "cr_$bank$column rbl_$bank$column 0 17f" ".ic v(rbl_$bank$column)={vdd}"
        }
    }
    foreach level [concat $zero_levels $raised_levels] {
        lappend lines ".ic $level"
    }
    lappend lines ".options klu method=gear" ".control" "set num_threads=1" "tran 5p 7n 0 20p" \
        "meas tran rail_read max v(vssc) from=1n to=3.5n" "meas tran rail_write max v(vssc) from=4n to=7n" \
        "meas tran read_zero trig v(rwl0) val=$half rise=1 targ v(rbl_z0) val=$half fall=1" \
        "meas tran read_raised trig v(rwl0) val=$half rise=1 targ v(rbl_r0) val=$half fall=1"
    for {set column 0} {$column < $size} {incr column} {
        foreach bank {z r} {
            lappend lines "meas tran written_$bank$column find v(x$bank${column}_1.q) at=7n"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# measures of an ngspice log, name = value
proc raised::measures {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)} $line -> name value]} {
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

proc raised::measure {measures name} {
    if {![dict exists $measures $name]} {
        error "no measure $name"
    }
    return [dict get $measures $name]
}

proc raised::leak {} {
    variable size
    set cells [expr {$size * $size}]
    set values [measures [cellbench::ngspice [cellbench::write leak.sp [leak_deck]]]]
    foreach name {zero raised} {
        set start [measure $values ${name}_start]
        set end [measure $values ${name}_end]
        cellbench::figure cell_${name}_na [expr {-$end / $cells * 1e9}]
        cellbench::figure ${name}_drift_pct [expr {100.0 * abs($end - $start) / abs($end)}]
    }
    cellbench::figure source_na [expr {-[measure $values drive_end] * 1e9}]
    cellbench::figure rail_v [measure $values rail_end]
}

proc raised::awake {} {
    variable size
    set values [measures [cellbench::ngspice [cellbench::write awake.sp [awake_deck]]]]
    set supply [cellbench::setting VDD]
    cellbench::figure rail_read_mv [expr {[measure $values rail_read] * 1e3}]
    cellbench::figure rail_write_mv [expr {[measure $values rail_write] * 1e3}]
    set zero [measure $values read_zero]
    set raised [measure $values read_raised]
    cellbench::figure read_zero_ps [expr {$zero * 1e12}]
    cellbench::figure read_raised_ps [expr {$raised * 1e12}]
    cellbench::figure read_slower_pct [expr {100.0 * ($raised - $zero) / $zero}]

    # cells of row 1 whose Q is within a tenth of the supply of the written value
    foreach bank {z r} name {written_zero written_raised} {
        set count 0
        for {set column 0} {$column < $size} {incr column} {
            set target [expr {($column + 1) % 2 ? 0 : $supply}]
            if {abs([measure $values written_$bank$column] - $target) < 0.1 * $supply} {
                incr count
            }
        }
        cellbench::figure $name $count
    }
}

# The roles of the offset cell are found from the NMOS rail named vss, so the source pin takes
# that name and the substrate is renamed vsub.
proc raised::offset_view {cell} {
    set rename {vss vsub vssc vss}
    if {"vssc" ni [dict get $cell ports] || "vss" ni [dict get $cell ports]} {
        error "[dict get $cell name] has no source pin vssc beside vss"
    }
    set ports {}
    foreach port [dict get $cell ports] {
        lappend ports [expr {[dict exists $rename $port] ? [dict get $rename $port] : $port}]
    }
    set devices {}
    foreach device [dict get $cell devices] {
        foreach pin {drain gate source bulk} {
            set net [dict get $device $pin]
            if {[dict exists $rename $net]} {
                dict set device $pin [dict get $rename $net]
            }
        }
        lappend devices $device
    }
    dict set cell ports $ports
    dict set cell devices $devices
    return $cell
}

# hold bias asleep of the offset view: write bitlines low, source pin on src, substrate at 0 V
proc raised::wiring {} {
    return [dict merge [cellbench::hold low] {vss src vsub 0}]
}

# the butterfly sweep of cellbench on the offset view, with src at level
proc raised::lobe_sweep {cell level supplies} {
    set wiring [wiring]
    set sets {q1 q0}
    set tag butterfly_[incr cellbench::runs]
    set lines [list "* rf_cell open-loop butterfly, raised source" ".include \"[cellbench::setting HEADER]\""]
    foreach set $sets {
        lappend lines [rfcell::derive $cell rf_cell_$set open $set 2.5 [cellbench::mismatch_library] low]
    }
    lappend lines "vsup vdd 0 dc [lindex $supplies 0]" "vin in 0 dc 0" "vsrc src 0 dc $level"
    set probes {}
    foreach set $sets {
        lappend lines [cellbench::instance $cell x$set $wiring [list q_$set qb_$set in in] rf_cell_$set]
        lappend probes v(q_$set) v(qb_$set)
    }
    lappend lines .control "set wr_singlescale"
    set files {}
    foreach supply $supplies {
        set file [format "%s_%d.txt" $tag [llength $files]]
        file delete [file join [cellbench::setting DIR] $file]
        lappend files $file
        lappend lines "alter vsup dc=$supply" \
            [format "dc vin 0 %.9g %.9g" [expr {$supply * 1.0025}] [expr {$supply / 200.0}]] \
            "wrdata $file v(vdd) [join $probes]" "destroy all"
    }
    lappend lines .endc .end
    cellbench::ngspice [cellbench::write $tag.sp [join $lines \n]\n]

    set result {}
    foreach supply $supplies file $files {
        lappend result [butterfly::read_sweep [file join [cellbench::setting DIR] $file] $supply $sets]
    }
    return $result
}

proc raised::butterfly {} {
    set level [cellbench::setting LEVEL]
    if {![string is double -strict $level] || $level < 0} {
        error "source level is not a voltage: $level"
    }
    set cell [offset_view [cellbench::cell]]
    set supplies {}
    for {set millivolts 1200} {$millivolts >= 50} {incr millivolts -10} {
        lappend supplies [expr {$millivolts / 1000.0}]
    }
    set critical [butterfly::critical_supplies [list raised::lobe_sweep $cell $level] $supplies 1e-3]
    dict for {lobe supply} $critical {
        cellbench::note [format "lobe %s closes at %.4f V with the source at %.3f V" $lobe $supply $level]
    }
    cellbench::figure vcrit_v [lindex [butterfly::worse $critical] 1]
}

# Sag bench: the rail is preset to level from the start of the sags, because the few cells of
# the critical-row netlist would take microseconds to charge it. Free, the rail is released 1 ns
# before the deep sag and follows the supply ramps. Held, it stays at level to the end of the
# floor, as after a floor long enough for the rail to settle.
proc raised::preset {profile level held} {
    if {![string is double -strict $held] || $held ni {0 1 0.0 1.0}} {
        error "held must be 0 or 1, not $held"
    }
    set held [expr {$held != 0}]
    set start [lindex $profile 2]
    set release [expr {$held ? [lindex $profile 14] : [lindex $profile 10] - 1.0}]
    return [list "vpreset preset 0 dc $level" \
        [format "vpreset_on preset_on 0 PWL(0 0 %.4fn 0 %.4fn 1 %.4fn 1 %.4fn 0)" \
            $start [expr {$start + 0.1}] $release [expr {$release + 0.1}]] \
        "spreset vssc preset preset_on 0 preset_switch" \
        ".model preset_switch sw vt=0.5 vh=0.2 ron=10k roff=1e12"]
}

# nodes read 0.5 ns before the end of the sag floor: words 0 and 15 in column 0 (drawn whole)
# and in column 1 (a load column), the rail and the write bitlines of column 0
proc raised::floor_nodes {} {
    set nodes {floor_vdd vdd floor_vssc vssc floor_wbl xcore.wbl0 floor_wblb xcore.wblb0}
    foreach column {0 1} {
        foreach word {0 15} {
            foreach side {q qb} {
                lappend nodes w${word}_b${column}_$side xcore.xcol$column.xc$word.$side
            }
        }
    }
    return $nodes
}

# the nodes, the rail 0.5 ns before the deep sag and its lowest level on the floor
proc raised::floor_probes {profile} {
    set at [expr {[lindex $profile 14] - 0.5}]
    set lines {}
    dict for {name node} [floor_nodes] {
        lappend lines [format "meas tran %s find v(%s) at=%.4fn" $name $node $at]
    }
    lappend lines [format "meas tran ramp_vssc find v(vssc) at=%.4fn" [expr {[lindex $profile 10] - 0.5}]] \
        [format "meas tran floor_low_vssc min v(vssc) from=%.4fn to=%.4fn" [lindex $profile 12] [lindex $profile 14]]
    return $lines
}

proc raised::floor_saves {} {
    set saves {}
    foreach node [dict values [floor_nodes]] {
        lappend saves $node
    }
    return [join $saves]
}

proc raised::floor_levels {log} {
    set values [measures $log]
    foreach name [concat [dict keys [floor_nodes]] ramp_vssc floor_low_vssc] {
        cellbench::figure ${name}_v [measure $values $name]
    }
}

# rosmid32 with the raised rail in both banks, in uA, from its sleep current in uA, the cell
# currents in nA with the sources on VSS and raised, and the current a bank's footer and clamp
# draw from VDD in nA
proc raised::estimate {base zero raised source} {
    foreach value [list $base $zero $raised $source] {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    return [expr {$base - 512 * ($zero - $raised) * 1e-3 + 2 * $source * 1e-3}]
}

# patched copies and the study's configuration
proc raised::prepare {} {
    variable root
    variable study
    file mkdir $study
    spit [file join $study rf_source.sp] [source_block]
    spit [file join $study rf_cell.sp] [source_cell [slurp [file join $root spice rf_cell.sp]]]
    spit [file join $study rf_column.sp] [thread [slurp [file join $root spice rf_column.sp]] rf_column rf_cell]
    spit [file join $study rf_column_load.sp] \
        [thread [slurp [file join $root spice rf_column_load.sp]] rf_column_load rf_cell]
    spit [file join $study rf_core.sp] [core [slurp [file join $root spice rf_core.sp]]]
    exec tclsh [file join $root scripts reduce_core.tcl] [file join $study rf_core.sp] \
        [file join $study rf_core_reduced.sp]

    set text [slurp [file join $root benches critical_row.inc]]
    set text [edit $text ".include ../spice/rf_column_wire.sp" ".include $root/spice/rf_column_wire.sp"]
    set text [edit $text ".include ../spice/rf_column_load.sp" \
        ".include $study/rf_column_load.sp\n.include $study/rf_source.sp"]
    set text [edit $text ".include ../build/spice/rf_core_reduced.sp" ".include $study/rf_core_reduced.sp"]
    set text [edit $text ".include ../build/ctrl/rf_ctrl.sp" ".include $root/build/ctrl/rf_ctrl.sp"]
    set text [edit $text "on_weak_n on_strong_n vdd 0 rf_core_reduced" "on_weak_n on_strong_n vdd vssc 0 rf_core_reduced"]
    spit [file join $study critical_row.inc] $text

    # The floor stays the product's, from the product cell, because the raised rail is what is tried.
    set text [slurp [file join $root benches sag.tcl]]
    set text [edit $text {set root [file dirname [file dirname [file normalize [info script]]]]} \
        "set root [list $root]\nsource \[file join \$root scripts raised_source.tcl\]"]
    set text [edit $text {[cellbench::critical_supplies [cellbench::cell]]} \
        {[cellbench::critical_supplies [rfcell::read_subckt [file join $root spice rf_cell.sp] rf_cell]]}]
    set text [edit $text {[file join $root benches critical_row.inc]} [list [file join $study critical_row.inc]]]
    set text [edit $text {"vdrv vdrv 0 PWL([join $points { }])"} \
        {"vdrv vdrv 0 PWL([join $points { }])" {*}[raised::preset $profile [cellbench::setting LEVEL] [cellbench::setting HELD]]}]
    set text [edit $text {"save rclk [join $outputs]"} {"save rclk [join $outputs] [raised::floor_saves]"}]
    set text [edit $text {"wrdata sag_waves.txt rclk [join $outputs]"} \
        {"wrdata sag_waves.txt rclk [join $outputs]" {*}[raised::floor_probes $profile]}]
    set text [edit $text {cellbench::ngspice [cellbench::write sag.sp [join $lines \n]\n] {{^Warning: singular matrix:}}} \
        {set log [cellbench::ngspice [cellbench::write sag.sp [join $lines \n]\n] {{^Warning: singular matrix:}}]}]
    append text "raised::floor_levels \$log\n"
    spit [file join $study sag.tcl] $text

    set cells {"rf_column", "rf_cell", "rf_precharge", "rf_sense", "rf_wdriver", "rf_decoder", "rf_decoder_wdummy", "rf_decoder_rdummy", "rf_replica", "rf_wdelay", "rf_header", "rf_sleep"}
    set copy build/study/raised
    spit [file join $study rosmid_raised.toml] [join [list \
        {include = "signoff/rosmid.limits.toml"} "" \
        {[models]} {no_liberty = "a study of patched copies, judged by no row"} "" \
        {[library]} \
        {cells = ["rf_precharge", "rf_sense", "rf_wdriver", "rf_decoder", "rf_replica", "rf_wdelay", "rf_header", "rf_sleep"]} \
        {schematic = "spice/{cell}.sp"} "" \
        {[[cell]]} {name = "rf_cell"} "schematic = \"$copy/rf_cell.sp\"" "" \
        {[[cell]]} {name = "rf_column"} \
        "schematic = \[\"$copy/rf_column.sp\", \"$copy/rf_cell.sp\", \"spice/rf_precharge.sp\", \"spice/rf_wdriver.sp\", \"spice/rf_sense.sp\"\]" "" \
        {[[cell]]} {name = "rf_decoder_wdummy"} {schematic = "spice/rf_decoder.sp"} "" \
        {[[cell]]} {name = "rf_decoder_rdummy"} {schematic = "spice/rf_decoder.sp"} "" \
        {[spice]} {include = ["$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]} "" \
        {[[bench]]} {name = "raised_leak"} {command = "tclsh scripts/raised_source.tcl leak"} {cell = "rf_cell"} "" \
        {[[bench]]} {name = "raised_awake"} {command = "tclsh scripts/raised_source.tcl awake"} {cell = "rf_cell"} "" \
        {[[bench]]} {name = "raised_butterfly"} {command = "tclsh scripts/raised_source.tcl butterfly"} {cell = "rf_cell"} "" \
        {[[bench]]} {name = "raised_sag"} "command = \"tclsh $copy/sag.tcl asleep\"" {minutes = 20} \
        "cell = \[$cells\]"] \n]\n
}

# One bench at one corner through signoff on one thread, with its figures and CPU seconds.
proc raised::run {bench corner args} {
    variable root
    variable study
    set out [file join $study runs [join [concat $bench $corner [string map {= _} $args]] -]]
    set command [list signoff sim [file join build study raised rosmid_raised.toml] $bench -j 1 \
        --corner $corner --out $out]
    foreach value $args {
        lappend command --at $value
    }
    cd $root
    set status [catch {exec /usr/bin/time -f "cpu_s %U %S" {*}$command 2>@1} log]
    if {![regexp -line {^cpu_s ([0-9.]+) ([0-9.]+)$} $log -> user system]} {
        puts stderr $log
        error "$bench at $corner gave no CPU time"
    }
    set figures [figures $log $bench]
    if {$status || [dict size $figures] == 0} {
        puts stderr $log
        error "$bench at $corner failed"
    }
    return [list $figures [expr {$user + $system}]]
}

# figures of signoff's line for a bench: "BENCH CORNER ...: name=value, ..."
proc raised::figures {log bench} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp "^$bench \[a-z\]+\[^:\]*: (.*)\$" $line -> list]} {
            foreach {match name value} [regexp -all -inline {([a-z][a-z0-9_]*)=([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)} $list] {
                dict set result $name $value
            }
        }
    }
    return $result
}

proc raised::study {base} {
    prepare
    set rows {}
    set cpu {}
    foreach {key bench corner at} {
        leak_ff raised_leak ff {}
        leak_fs raised_leak fs {vdd=1.2}
        awake_ff raised_awake ff {temp=-20}
        awake_ss raised_awake ss {temp=-20}
    } {
        lassign [run $bench $corner {*}$at] figures seconds
        dict set rows $key $figures
        dict set cpu $key [list $bench $corner $at $seconds]
    }
    set levels [dict create ff [format %.3f [dict get $rows leak_ff rail_v]] \
        fs [format %.3f [dict get $rows leak_fs rail_v]]]

    # the sag as the bench runs it, then the rail's own level at the sag's floor
    set at [list level=[dict get $levels fs] held=0]
    lassign [run raised_sag fs {*}$at] figures seconds
    dict set rows sag_free $figures
    dict set cpu sag_free [list raised_sag fs $at $seconds]
    set floor [format %.4f [dict get $rows sag_free floor_v]]
    lassign [run raised_leak fs vdd=$floor] figures seconds
    dict set rows leak_floor $figures
    dict set cpu leak_floor [list raised_leak fs vdd=$floor $seconds]
    dict set levels floor [format %.3f [dict get $rows leak_floor rail_v]]

    foreach {key level} [list crit_zero 0 crit_fs [dict get $levels fs] crit_ff [dict get $levels ff] \
            crit_floor [dict get $levels floor]] {
        lassign [run raised_butterfly fs level=$level] figures seconds
        dict set rows $key $figures
        dict set cpu $key [list raised_butterfly fs level=$level $seconds]
    }
    set at [list level=[dict get $levels floor] held=1]
    lassign [run raised_sag fs {*}$at] figures seconds
    dict set rows sag_held $figures
    dict set cpu sag_held [list raised_sag fs $at $seconds]
    report $rows $cpu $base
}

proc raised::report {rows cpu base} {
    set leak [dict get $rows leak_ff]
    set zero [dict get $leak cell_zero_na]
    set raised [dict get $leak cell_raised_na]
    set source [dict get $leak source_na]
    set layout "%-50s %10s %10s"
    puts "raised cell source rail, one bank of 16 by 16 cells, footer 32/0.13 um, diode clamp 1.0/0.13 um"
    puts ""
    puts [format $layout figure "source 0" raised]
    puts [format $layout "cell sleep current at ff, 85 C, 1.32 V, nA" [format %.3f $zero] [format %.3f $raised]]
    puts [format $layout "drift over the transient, %" \
        [format %.2f [dict get $leak zero_drift_pct]] [format %.2f [dict get $leak raised_drift_pct]]]
    puts [format $layout "footer and clamp from VDD, a bank, nA" - [format %.2f $source]]
    foreach key {leak_ff leak_fs leak_floor} label {"ff, 85 C, 1.32 V" "fs, 85 C, 1.2 V" "fs, 85 C, the sag floor"} {
        puts [format $layout "rail in sleep at $label, V" 0 [format %.3f [dict get $rows $key rail_v]]]
    }
    foreach key {awake_ff awake_ss} label {"ff, -20 C" "ss, -20 C"} {
        set awake [dict get $rows $key]
        puts [format $layout "rail rise, read of 16 ones at $label, mV" 0 [format %.1f [dict get $awake rail_read_mv]]]
        puts [format $layout "rail rise, write of 16 cells at $label, mV" 0 [format %.1f [dict get $awake rail_write_mv]]]
        puts [format $layout "read bitline to half supply at $label, ps" \
            [format %.1f [dict get $awake read_zero_ps]] [format %.1f [dict get $awake read_raised_ps]]]
        puts [format $layout "cells written of 16 at $label" \
            [dict get $awake written_zero] [dict get $awake written_raised]]
    }
    puts [format $layout "critical supply, write bitlines 0 V, fs, 85 C, V" \
        [format %.4f [dict get $rows crit_zero vcrit_v]] -]
    foreach key {crit_fs crit_ff crit_floor} label {"fs level at 1.2 V" "ff level" "fs level at the floor"} {
        set level [string range [lindex [dict get $cpu $key] 2] 6 end]
        puts [format $layout "  source at the $label, $level V" - [format %.4f [dict get $rows $key vcrit_v]]]
    }
    foreach key {sag_free sag_held} label {"rail free" "rail held"} {
        set sag [dict get $rows $key]
        puts [format $layout "sag asleep at fs, 85 C, $label, words passed of 2" - [dict get $sag words_passed]]
        puts [format $layout "  floor, V" - [format %.4f [dict get $sag floor_v]]]
        puts [format $layout "  rail before the deep sag, V" - [format %.4f [dict get $sag ramp_vssc_v]]]
        puts [format $layout "  rail lowest on the floor, V" - [format %.4f [dict get $sag floor_low_vssc_v]]]
        foreach name [dict keys [floor_nodes]] {
            puts [format $layout "  $name at the end of the floor, V" - [format %.4f [dict get $sag ${name}_v]]]
        }
    }
    puts ""
    puts [format "rosmid32 sleep current from %.4f uA with the raised rail in both banks: %.4f uA" $base \
        [estimate $base $zero $raised $source]]
    puts "(estimate from the bank deck, not a run of the standby bench)"
    puts ""
    puts [format "%-11s %-17s %-6s %-22s %8s" run bench corner at cpu_s]
    dict for {key entry} $cpu {
        lassign $entry bench corner at seconds
        puts [format "%-11s %-17s %-6s %-22s %8.1f" $key $bench $corner [expr {$at eq "" ? "-" : [join $at]}] $seconds]
    }
}

# The tests and the sag bench source this file for its procedures.
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

switch -- [lindex $argv 0] {
    leak - awake - butterfly {
        raised::[lindex $argv 0]
    }
    default {
        set base [expr {[llength $argv] ? [lindex $argv 0] : 1.1265}]
        if {[llength $argv] > 1 || ![string is double -strict $base]} {
            puts stderr "usage: tclsh scripts/raised_source.tcl ?BASE_UA? | leak | awake | butterfly"
            exit 2
        }
        raised::study $base
    }
}
