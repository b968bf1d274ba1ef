source [file join [file dirname [info script]] .. tcl rfcell.tcl]

namespace eval rfcell_test {
    variable here [file dirname [info script]]
    variable cases [file join $here cases]
    variable product [rfcell::read_subckt [file join $here .. spice rf_cell.sp] rf_cell]
    variable extracted [rfcell::read_subckt [file join $cases rf_cell_extracted.sp] rf_cell]
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    variable doubled [file join $cases mismatch_doubled.lib]
}

# reading
check "product ports" {[dict get $rfcell_test::product ports] eq {wbl wblb wwl rbl rwl vdd vss}}
check "product devices" {[llength [dict get $rfcell_test::product devices]] == 8}
check "continuation line joined" {[dict get [rfcell::device $rfcell_test::extracted x2] params] eq {w 150n l 130n}}
check "parasitics kept" {[llength [dict get $rfcell_test::extracted others]] == 2}
check "suffixes" {abs([rfcell::number 0.15u] - 1.5e-7) < 1e-20 && abs([rfcell::number 150n] - 1.5e-7) < 1e-20 && [rfcell::number 2meg] == 2e6}
check_error "missing netlist" {rfcell::read_subckt [file join $rfcell_test::cases none.sp] rf_cell} "*not found*"
check_error "missing subcircuit" {rfcell::read_subckt [file join $rfcell_test::here .. spice rf_cell.sp] rf_sense} "*rf_sense not found*"
check_error "device with three nets" {rfcell::read_subckt [file join $rfcell_test::cases rf_cell_short_device.sp] rf_cell} "*garbled device*"
check_error "width not a number" {rfcell::read_subckt [file join $rfcell_test::cases rf_cell_bad_width.sp] rf_cell} "*not a number*"

# roles by structure
set roles [rfcell::find_roles $rfcell_test::product]
check "product roles" {[dict get $roles pu_q] eq "xpul" && [dict get $roles pd_q] eq "xpdl" && [dict get $roles pu_qb] eq "xpur" && [dict get $roles pd_qb] eq "xpdr"}
check "product pass gates" {[dict get $roles pg_q] eq "xpgl" && [dict get $roles pg_qb] eq "xpgr" && [dict get $roles q] eq "q"}
set roles [rfcell::find_roles $rfcell_test::extracted]
check "extracted storage nodes" {[dict get $roles q] eq "n5" && [dict get $roles qb] eq "n7"}
check "extracted inverters" {[dict get $roles pu_q] eq "x2" && [dict get $roles pd_q] eq "x3" && [dict get $roles pu_qb] eq "x0" && [dict get $roles pd_qb] eq "x1"}
check "extracted pass gates" {[dict get $roles pg_q] eq "x4" && [dict get $roles pg_qb] eq "x5"}
check_error "no latch" {rfcell::find_roles [rfcell::read_subckt [file join $rfcell_test::cases rf_cell_open_loop.sp] rf_cell]} "*cross-coupled*"

# Pelgrom sigma from the kit, 2.5 sigma is 39, 49 and 56 mV
set pull_up [rfcell::device $rfcell_test::product xpul]
check "pull-up sigma" {abs(2.5 * [rfcell::sigma_vt $rfcell_test::kit $pull_up] - 0.03939) < 1e-4}
check "pull-down sigma" {abs(2.5 * [rfcell::sigma_vt $rfcell_test::kit [rfcell::device $rfcell_test::product xpdl]] - 0.04937) < 1e-4}
check "pass gate sigma" {abs(2.5 * [rfcell::sigma_vt $rfcell_test::kit [rfcell::device $rfcell_test::product xpgr]] - 0.05629) < 1e-4}
check "coefficient read from the file" {abs([rfcell::sigma_vt $rfcell_test::doubled $pull_up] - 2 * [rfcell::sigma_vt $rfcell_test::kit $pull_up]) < 1e-9}
check_error "unknown kit" {rfcell::sigma_vt [file join $::env(PDK_ROOT) nokit libs.tech ngspice models sg13g2_moslv_mismatch.lib] $pull_up} "*not found*"
check_error "model without coefficient" {rfcell::mismatch_coefficient $rfcell_test::kit sg13_hv_nmos} "*not found*"

# offset signs, positive raises the gate
set offsets [rfcell::offsets $rfcell_test::product q1 2.5 $rfcell_test::kit]
check "q1 weakens the pull-up of Q" {abs([dict get $offsets pu_q] - 0.03939) < 1e-4}
check "q1 strengthens the pull-down of Q" {abs([dict get $offsets pd_q] - 0.04937) < 1e-4}
check "q1 strengthens the pull-up of QB" {abs([dict get $offsets pu_qb] + 0.03939) < 1e-4}
check "q1 weakens the pull-down of QB" {abs([dict get $offsets pd_qb] + 0.04937) < 1e-4}
check "q1 weakens the pass gate of Q" {abs([dict get $offsets pg_q] + 0.05629) < 1e-4}
check "q1 strengthens the pass gate of QB" {abs([dict get $offsets pg_qb] - 0.05629) < 1e-4}
set mirror [rfcell::offsets $rfcell_test::product q0 2.5 $rfcell_test::kit]
check "q0 mirrors q1" {[dict get $mirror pu_q] == -[dict get $offsets pu_q] && [dict get $mirror pg_qb] == -[dict get $offsets pg_qb]}

# with the write bitlines low only the pass gate signs reverse
set low [rfcell::offsets $rfcell_test::product q1 2.5 $rfcell_test::kit low]
check "low bitlines strengthen the pass gate of Q" {abs([dict get $low pg_q] - 0.05629) < 1e-4}
check "low bitlines weaken the pass gate of QB" {abs([dict get $low pg_qb] + 0.05629) < 1e-4}
check "low bitlines keep the latch offsets" {[dict get $low pu_q] == [dict get $offsets pu_q] && [dict get $low pd_qb] == [dict get $offsets pd_qb]}
set low_mirror [rfcell::offsets $rfcell_test::product q0 2.5 $rfcell_test::kit low]
check "low bitlines, q0 mirrors q1" {[dict get $low_mirror pg_q] == -[dict get $low pg_q] && [dict get $low_mirror pu_qb] == -[dict get $low pu_qb]}
check "high bitlines by default" {[rfcell::offsets $rfcell_test::product q1 2.5 $rfcell_test::kit high] eq $offsets}
check_error "unknown bitline level" {rfcell::offsets $rfcell_test::product q1 2.5 $rfcell_test::kit 0} "*high or low*"
check_error "unknown lobe" {rfcell::offsets $rfcell_test::product q2 2.5 $rfcell_test::kit} "*q2*"

# derived cells
set open [rfcell::derive $rfcell_test::product cell_open open q1 2.5 $rfcell_test::kit]
check "open ports" {[string match ".subckt cell_open wbl wblb wwl rbl rwl vdd vss q qb qb_in q_in\n*" $open]}
check "open pull-up of Q driven from qb_in" {[string match "*\nv_pu_q g_pu_q qb_in dc 0.0393*\nxpul q g_pu_q vdd vdd sg13_lv_pmos w=0.15u l=0.13u\n*" $open]}
check "open pull-down of QB driven from q_in" {[string match "*\nv_pd_qb g_pd_qb q_in dc -0.0493*\nxpdr qb g_pd_qb vss vss *" $open]}
check "pass gate offset from the wordline" {[string match "*\nv_pg_q g_pg_q wwl dc -0.0562*\nxpgl wbl g_pg_q q vss *" $open]}
check "read port untouched" {[string match "*\nxrd rbl_mid q vss vss *" $open]}
set asleep [rfcell::derive $rfcell_test::product cell_asleep open q1 2.5 $rfcell_test::kit low]
check "low bitlines reach the derived pass gate" {[string match "*\nv_pg_q g_pg_q wwl dc 0.0562*\nxpgl wbl g_pg_q q vss *" $asleep]}
set closed [rfcell::derive $rfcell_test::product cell_closed closed q0 2.5 $rfcell_test::kit]
check "closed ports" {[string match ".subckt cell_closed wbl wblb wwl rbl rwl vdd vss q qb\n*" $closed]}
check "closed loop kept" {[string match "*\nv_pu_q g_pu_q qb dc -0.0393*" $closed] && [string match "*\nv_pu_qb g_pu_qb q dc 0.0393*" $closed]}
set zero [rfcell::derive $rfcell_test::product cell_zero open q1 0 $rfcell_test::kit]
check "zero offsets" {[regexp -all { dc 0\.000000\n} $zero] == 6}
set derived [rfcell::derive $rfcell_test::extracted cell_extracted open q1 2.5 $rfcell_test::kit]
check "extracted ports" {[string match ".subckt cell_extracted vdd vss wwl wbl wblb rwl rbl n5 n7 qb_in q_in\n*" $derived]}
check "extracted offset on its pull-up" {[string match "*\nv_pu_q g_pu_q qb_in dc 0.0393*\nx2 vdd g_pu_q n5 vdd *" $derived]}
check "extracted parasitics kept" {[string match "*\nc0 n5 vss 0.2f\n*" $derived]}
check_error "unknown loop" {rfcell::derive $rfcell_test::product cell half q1 2.5 $rfcell_test::kit} "*open or closed*"
