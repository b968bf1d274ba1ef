namespace eval model32_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder [file join [pwd] build tests model32]
    file mkdir $folder
}

# the 32-word model alone, in Icarus
proc model32_test::run {} {
    variable root
    variable folder
    set sources [list [file join $root tests cases model32_test.sv]]
    foreach path {model/rosmid32_model.sv model/rf_core_model.sv model/rf_sleep_model.sv rtl/rf_ctrl32.sv rtl/rf_pulse.sv rtl/rf_outmux.sv rtl/rf_bist.sv} {
        lappend sources [file join $root $path]
    }
    exec iverilog -g2012 -o [file join $folder model32_test.vvp] {*}$sources 2>@1
    return [exec vvp -n [file join $folder model32_test.vvp]]
}

set model32_test::log [model32_test::run]
proc model32_test::value {name} {
    variable log
    if {![regexp -line "^$name = (\\S+)$" $log -> value]} {
        error "the 32-word model test printed no $name"
    }
    return $value
}

# bank select, and one bank's energy for each access
check model32_bank0 {[model32_test::value bank0_word] eq "1234"}
check model32_bank1 {[model32_test::value bank1_word] eq "beef"}
check model32_back_to_bank0 {[model32_test::value back_to_bank0] eq "1234"}
check model32_write_energy {abs([model32_test::value write_energy_pj] - 1.5) < 1e-3}
check model32_read_energy {abs([model32_test::value read_energy_pj] - 1.0) < 1e-3}

# output select, taken on the returns: a read that changes bank ends with the select
# path, one within a bank with the output and the multiplexer
check model32_bank_change {abs([model32_test::value bank_change_ns] - (0.13 + 0.29 + 0.53 + 0.83)) < 0.002}
check model32_bank_change_back {abs([model32_test::value back_to_bank0_ns] - (0.13 + 0.29 + 0.53 + 0.83)) < 0.002}
check model32_same_bank {abs([model32_test::value bank1_again_ns] - (0.13 + 0.29 + 0.53 + 0.37 + 0.07)) < 0.002}
check model32_old_word_until_return {[model32_test::value before_return] eq "1234"}
check model32_select_ignores_pin {[model32_test::value address_moved] eq "beef"}
check model32_select_holds {[model32_test::value next_edge] eq "beef"}

# supply
check model32_hold_bank0 {[model32_test::value hold_bank0] eq "1234"}
check model32_hold_bank1 {[model32_test::value hold_bank1] eq "beef"}
check model32_collapse_bank0 {[model32_test::value collapse_bank0] eq "xxxx"}
check model32_collapse_bank1 {[model32_test::value collapse_bank1] eq "xxxx"}

# march on a clean array
check model32_march_done {[model32_test::value march_done] eq "1"}
check model32_march_pass {[model32_test::value march_fail] eq "0"}
check model32_march_length {[model32_test::value march_done_cycle] == 641}
check model32_done_cleared {[model32_test::value done_after_exit] eq "0"}
check model32_last_word {[model32_test::value last_march_word] eq "aaaa"}

# sleep, with a wake time of 9 ns: edges 50 ps either side of its end
check model32_sleep_march_done {[model32_test::value done_before_sleep] eq "1"}
check model32_sleep_march_failed {[model32_test::value fail_before_sleep] eq "1"}
check model32_sleep_done_low {[model32_test::value done_asleep] eq "0"}
check model32_sleep_fail_low {[model32_test::value fail_asleep] eq "0"}
check model32_sleep_rdata_before {[model32_test::value rdata_before_sleep] eq "5555"}
check model32_sleep_rdata_low {[model32_test::value rdata_asleep] eq "0000"}
check model32_sleep_rdata_low_after_wake {[model32_test::value rdata_woken] eq "0000"}
check model32_sleep_keeps_bank1 {[model32_test::value kept_bank1] eq "aaaa"}
check model32_sleep_keeps_bank0 {[model32_test::value kept_bank0] eq "5555"}
check model32_sleep_read_in_wake {[model32_test::value read_in_wake] eq "xxxx"}
check model32_sleep_read_after_early {[model32_test::value read_after_early] eq "aaaa"}
check model32_sleep_read_after_wake {[model32_test::value read_after_wake] eq "aaaa"}
check model32_sleep_write_in_wake {[model32_test::value write_in_wake] eq "xxxx"}
check model32_sleep_write_after_wake {[model32_test::value write_after_wake] eq "2222"}
check model32_sleep_write_other_bank {[model32_test::value same_row_bank0] eq "5555"}
check model32_sleep_self_test_bank0 {[model32_test::value self_test_in_wake_bank0] eq "xxxx"}
check model32_sleep_self_test_bank1 {[model32_test::value self_test_in_wake_bank1] eq "xxxx"}
