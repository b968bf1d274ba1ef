source [file join [file dirname [info script]] .. tcl modelbench.tcl]

namespace eval model_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder [file join [pwd] build tests model]
    file mkdir $folder
}

# the model alone, in Icarus
proc model_test::run {} {
    variable root
    variable folder
    set sources [list [file join $root tests cases model_test.sv] [file join $root model rosmid_model.sv] \
        [file join $root model rf_core_model.sv] [file join $root model rf_sleep_model.sv] [file join $root rtl rf_ctrl.sv]]
    exec iverilog -g2012 -o [file join $folder model_test.vvp] {*}$sources 2>@1
    return [exec vvp -n [file join $folder model_test.vvp]]
}

set model_test::log [model_test::run]
proc model_test::value {name} {
    variable log
    if {![regexp -line "^$name = (\\S+)$" $log -> value]} {
        error "the model test printed no $name"
    }
    return $value
}
check model_read_1v2 {[model_test::value read_1v2] eq "1234"}
check model_read_back {[model_test::value read_back] eq "beef"}
check model_access_sum {abs([model_test::value access_ns] - 1.32) < 0.002}
check model_negative_margin {[model_test::value late_read] eq "xxxx"}
check model_hold_0v90 {[model_test::value after_hold] eq "1234"}
check model_hold_below_critical {[model_test::value after_collapse] eq "xxxx"}
check model_before_sag {[model_test::value before_sag] eq "5a5a"}
check model_sag_with_reset_high {[model_test::value after_sag] eq "xxxx"}
check model_read_below_range {[model_test::value low_read] eq "xxxx"}
# four writes of 1.5 pJ, six reads of 1 pJ and one read at 1.0 V
check model_energy {abs([model_test::value energy_1v2_pj] - (6.0 + 6.0 + (1.0 / 1.2) ** 2)) < 1e-3}
check model_energy_square {abs([model_test::value energy_1v32_pj] - [model_test::value energy_1v2_pj] - 1.5 * 1.21) < 1e-3}

# sleep, with a wake time of 7 ns: edges 50 ps either side of its end
check model_sleep_rdata_low {[model_test::value rdata_asleep] eq "0000"}
check model_sleep_rdata_low_after_wake {[model_test::value rdata_woken] eq "0000"}
check model_sleep_keeps_word11 {[model_test::value kept_word11] eq "3c5a"}
check model_sleep_keeps_word2 {[model_test::value kept_word2] eq "a5c3"}
check model_sleep_read_in_wake {[model_test::value read_in_wake] eq "xxxx"}
check model_sleep_read_after_early {[model_test::value read_after_early] eq "3c5a"}
check model_sleep_read_after_wake {[model_test::value read_after_wake] eq "3c5a"}
check model_sleep_write_in_wake {[model_test::value write_in_wake] eq "xxxx"}
check model_sleep_write_after_wake {[model_test::value write_after_wake] eq "2222"}
check model_sleep_read_asleep {[model_test::value read_asleep] eq "xxxx"}
check model_sleep_wake_cut_short {[model_test::value read_in_second_wake] eq "xxxx"}
check model_sleep_after_second_wake {[model_test::value read_after_second_wake] eq "4444"}

# parameter file
set model_test::values [dict create T_WCONTROL 0.1 T_RCONTROL 0.2 T_DECODE 0.3 T_BITLINE 0.4 \
    T_OUTPUT 0.5 T_PRECHARGE 0.6 T_WRITE 1.1 T_RELEASE 0.7 STROBE_MARGIN -0.05 E_READ 2.5 \
    E_WRITE 1.9 V_REFERENCE 1.08 V_CRITICAL 0.253]
set model_test::text [modelbench::parameters $model_test::values]
check model_parameters_first {[string match "    .T_WCONTROL(0.1),\n*" $model_test::text]}
check model_parameters_negative {[string first ".STROBE_MARGIN(-0.05)," $model_test::text] >= 0}
check model_parameters_last {[string match "*.V_CRITICAL(0.253)\n" $model_test::text]}
check_error model_parameters_missing {
    modelbench::parameters [dict remove $model_test::values T_BITLINE]
} "*T_BITLINE was not measured*"
check_error model_parameters_garbled {
    modelbench::parameters [dict replace $model_test::values T_OUTPUT 0.5n]
} "*T_OUTPUT*not a number*"
check_error model_parameters_unknown {
    modelbench::parameters [dict replace $model_test::values T_SETUP 0.1]
} "*no parameter T_SETUP*"

# figures of a log
set model_test::log_text "decode = 0.429\nmargin = -0.12\nrestore = nan\nwrite = 1.3\nwrite = 1.4\n"
check model_figures {[modelbench::figures $model_test::log_text {decode margin}] eq {decode 0.429 margin -0.12}}
check_error model_figures_missing {modelbench::figures $model_test::log_text bitline} "*0 lines of bitline*"
check_error model_figures_twice {modelbench::figures $model_test::log_text write} "*2 lines of write*"
check_error model_figures_nan {modelbench::figures $model_test::log_text restore} "*not a number*"

# error against the transistors, in both orders
check model_error_high {abs([modelbench::error_pct 1.1 1.0] - 10.0) < 1e-9}
check model_error_low {abs([modelbench::error_pct 1.0 1.25] - 20.0) < 1e-9}
check_error model_error_zero {modelbench::error_pct 1.0 0} "*cannot compare*"
check_error model_error_garbled {modelbench::error_pct {} 1.0} "*cannot compare*"

# node names of the drawn column
set model_test::deck "meas tran t when v(xone.xsns.so)=0.6\n.ic v(xone.xc15.qb)=0 v(xz15.q)=0"
check model_nodes_schematic {
    [modelbench::column_nodes $model_test::deck ".subckt rf_column A B\nXC15 a b rf_cell\n.ends"] eq $model_test::deck
}
check model_nodes_extracted {
    [modelbench::column_nodes $model_test::deck ".subckt rf_column A B\nX0 xc15_q a b c sg13_lv_nmos\n.ends"]
        eq "meas tran t when v(xone.xsns_so)=0.6\n.ic v(xone.xc15_qb)=0 v(xz15.q)=0"
}
check_error model_nodes_no_column {modelbench::column_nodes $model_test::deck ".subckt rf_cell A\n.ends"} "*rf_column*"

# stimulus: the clock edge of the first cycle and the write data ahead of it
set model_test::vectors [vectors::read [file join $model_test::root tests cases model.vec]]
set model_test::stimulus [modelbench::stimulus $model_test::vectors 1.08]
check model_stimulus_supply {[string match "initial begin\n  vdd = 1.08;\n*" $model_test::stimulus]}
proc model_test::first {text statement} {
    set now 0.0
    foreach line [split $text \n] {
        if {[regexp {^  #([0-9.]+);$} $line -> step]} {
            set now [expr {$now + $step}]
        } elseif {[string trim $line] eq $statement} {
            return $now
        }
    }
    error "no $statement"
}
check model_stimulus_edge {abs([model_test::first $model_test::stimulus "wclk = 1'b1;"] - 6.0) < 1e-9}
check model_stimulus_read_edge {abs([model_test::first $model_test::stimulus "rclk = 1'b1;"] - 6.0) < 1e-9}
check model_stimulus_reset {abs([model_test::first $model_test::stimulus "rst_n = 1'b1;"] - 2.4) < 1e-9}
check model_stimulus_write {abs([model_test::first $model_test::stimulus "wen = 1'b1;"] - 3.0) < 1e-9}
check model_stimulus_read {abs([model_test::first $model_test::stimulus "ren = 1'b1;"] - 9.0) < 1e-9}
check model_stimulus_end {[string match "*finish_run();\nend\n" $model_test::stimulus]}

# parameters of the 32-word model: rosmid's, then the select path and the multiplexer
set model_test::values32 [dict merge $model_test::values {T_SELECT 0.76 T_OUTMUX 0.18}]
set model_test::text32 [modelbench::parameters $model_test::values32 $modelbench::names32]
check model32_parameters_last {[string match "*.V_CRITICAL(0.253),\n    .T_SELECT(0.76),\n    .T_OUTMUX(0.18)\n" $model_test::text32]}
check_error model32_parameters_missing {
    modelbench::parameters $model_test::values $modelbench::names32
} "*T_SELECT was not measured*"
check_error model_parameters_not_rosmid {modelbench::parameters $model_test::values32} "*no parameter T_SELECT*"
