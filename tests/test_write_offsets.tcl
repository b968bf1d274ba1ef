source [file join [file dirname [info script]] .. tcl rfcell.tcl]

namespace eval write_offsets_test {
    variable here [file dirname [info script]]
    variable product [rfcell::read_subckt [file join $here .. spice rf_cell.sp] rf_cell]
    variable extracted [rfcell::read_subckt [file join $here cases rf_cell_extracted.sp] rf_cell]
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
}

# every offset opposes a write of 0 over Q=1, 2.5 sigma is 39, 49 and 56 mV
set offsets [rfcell::write_offsets $write_offsets_test::product 2.5 $write_offsets_test::kit]
check "write strengthens the pull-up of Q" {abs([dict get $offsets pu_q] + 0.03939) < 1e-4}
check "write weakens the pull-down of Q" {abs([dict get $offsets pd_q] + 0.04937) < 1e-4}
check "write weakens the pull-up of QB" {abs([dict get $offsets pu_qb] - 0.03939) < 1e-4}
check "write strengthens the pull-down of QB" {abs([dict get $offsets pd_qb] - 0.04937) < 1e-4}
check "write weakens the pass gate of Q" {abs([dict get $offsets pg_q] + 0.05629) < 1e-4}
check "write weakens the pass gate of QB" {abs([dict get $offsets pg_qb] + 0.05629) < 1e-4}
set zero [rfcell::write_offsets $write_offsets_test::product 0 $write_offsets_test::kit]
check "zero scale" {[dict get $zero pg_q] == 0 && [dict get $zero pu_qb] == 0}
set extracted [rfcell::write_offsets $write_offsets_test::extracted 2.5 $write_offsets_test::kit]
check "roles found by structure" {abs([dict get $extracted pd_qb] - 0.04937) < 1e-4 && abs([dict get $extracted pu_q] + 0.03939) < 1e-4}

# derived write cell
set cell [rfcell::derive_offsets $write_offsets_test::product cell_write closed $offsets]
check "write cell ports" {[string match ".subckt cell_write wbl wblb wwl rbl rwl vdd vss q qb\n*" $cell]}
check "write cell pull-up of Q" {[string match "*\nv_pu_q g_pu_q qb dc -0.0393*\nxpul q g_pu_q vdd vdd *" $cell]}
check "write cell pass gate of QB" {[string match "*\nv_pg_qb g_pg_qb wwl dc -0.0562*\nxpgr wblb g_pg_qb qb vss *" $cell]}
check "write cell read port untouched" {[string match "*\nxrs rbl rwl rbl_mid vss *" $cell]}
check "derive agrees with derive_offsets" {[rfcell::derive $write_offsets_test::product same open q1 2.5 $write_offsets_test::kit] eq [rfcell::derive_offsets $write_offsets_test::product same open [rfcell::offsets $write_offsets_test::product q1 2.5 $write_offsets_test::kit]]}
check_error "missing offset" {rfcell::derive_offsets $write_offsets_test::product cell closed {pu_q 0 pd_q 0}} "*no offset for*"
check_error "unknown loop" {rfcell::derive_offsets $write_offsets_test::product cell half $offsets} "*open or closed*"
