source [file join [file dirname [info script]] .. tcl cellbench.tcl]

namespace eval cellbench_test {
    variable here [file dirname [info script]]
    variable folder [file join [pwd] build tests cellbench]
    variable product [rfcell::read_subckt [file join $here .. spice rf_cell.sp] rf_cell]
    variable deck ""
}

# The deck is caught in place of running ngspice, so the sweep always stops
# with the error below.
proc cellbench_test::deck {script} {
    variable deck
    variable folder
    file mkdir $folder
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    rename ::cellbench::ngspice ::cellbench_test::ngspice_kept
    proc ::cellbench::ngspice {path {accepted {}}} {
        set channel [open $path]
        set ::cellbench_test::deck [read $channel]
        close $channel
        error "deck caught"
    }
    set deck ""
    set status [catch {uplevel 1 $script} message]
    rename ::cellbench::ngspice {}
    rename ::cellbench_test::ngspice_kept ::cellbench::ngspice
    foreach name {DIR HEADER} {
        unset -nocomplain ::env(SIGNOFF_$name)
    }
    array set ::env $saved
    if {!$status || $message ne "deck caught"} {
        error "sweep did not reach ngspice: $message"
    }
    return $deck
}

# hold bias
check "hold with the bitlines high" {[cellbench::hold high] eq {wbl vdd wblb vdd wwl 0 rbl vdd rwl 0 vdd vdd vss 0}}
check "hold with the bitlines low" {[cellbench::hold low] eq {wbl 0 wblb 0 wwl 0 rbl vdd rwl 0 vdd vdd vss 0}}
check_error "unknown bitline level" {cellbench::hold 0} "*high or low*"

# butterfly decks
set text [cellbench_test::deck {cellbench::butterfly_sweep $cellbench_test::product q1 2.5 {0.5}}]
check "awake deck holds the bitlines at the supply" {[string match "*\nxq1 vdd vdd 0 vdd 0 vdd 0 q_q1 qb_q1 in in rf_cell_q1\n*" $text]}
check "awake deck weakens the pass gate of Q" {[string match "*\nv_pg_q g_pg_q wwl dc -0.0562*" $text]}
set text [cellbench_test::deck {cellbench::lobe_sweep $cellbench_test::product low {0.5}}]
check "asleep deck grounds both write bitlines" {[string match "*\nxq1 0 0 0 vdd 0 vdd 0 q_q1 qb_q1 in in rf_cell_q1\n*" $text] && [string match "*\nxq0 0 0 0 vdd 0 vdd 0 q_q0 qb_q0 in in rf_cell_q0\n*" $text]}
check "asleep deck strengthens the pass gate of Q for q1" {[string match "*.subckt rf_cell_q1 *\nv_pg_q g_pg_q wwl dc 0.0562*.subckt rf_cell_q0 *" $text]}
check "asleep deck sweeps at the given supply" {[string match "*\nalter vsup dc=0.5\n*" $text]}
check_error "asleep sweep with a garbled level" {cellbench_test::deck {cellbench::lobe_sweep $cellbench_test::product 0 {0.5}}} "*high or low*"
