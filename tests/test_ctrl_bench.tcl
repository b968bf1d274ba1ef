source [file join [file dirname [info script]] .. tcl logicsim.tcl]

namespace eval ctrl_bench_test {
    variable cases [file join [file dirname [info script]] cases]
}

proc ctrl_bench_test::log {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# summary line
set good [ctrl_bench_test::log ctrl_bench_good.log]
check "failures read" {[logicsim::figure $good failures] == 2}
check "zero read as zero" {[logicsim::figure "writes = 3\nfailures = 0\n" failures] == 0}
check "other lines left alone" {[logicsim::figure "further failures are counted, not printed\nfailures = 41\n" failures] == 41}
check "reset figure" {[logicsim::figure "UNKNOWN 1.000 ns RDATA\[0\] = x\nunknown_outputs = 16\n" unknown_outputs] == 16}

# failures
check_error "garbled line" {logicsim::figure [ctrl_bench_test::log ctrl_bench_garbled.log] failures} "*garbled*"
check_error "missing line" {logicsim::figure [ctrl_bench_test::log ctrl_bench_missing.log] failures} "*no 'failures' line*"
check_error "line twice" {logicsim::figure "failures = 0\nfailures = 3\n" failures} "*2 'failures' lines*"
check_error "negative count" {logicsim::figure "failures = -1\n" failures} "*garbled*"
check_error "empty log" {logicsim::figure "" unknown_outputs} "*no 'unknown_outputs' line*"

# includes beside the bench
proc ctrl_bench_test::answer {name} {
    variable cases
    set folder [file join $logicsim::root build tests logicsim]
    file mkdir $folder
    logicsim::compile $folder $name [list [file join $cases $name.sv]]
    return [logicsim::figure [logicsim::simulate $folder $name] answer]
}

check "include beside the source" {[ctrl_bench_test::answer include_beside] == 37}
check_error "missing include" {ctrl_bench_test::answer include_missing} "*iverilog exited with status*"

# flip-flops of a netlist and the reset tests' state module
set ctrl_bench_test::flops [file join $ctrl_bench_test::cases flops.v]
check "flip-flops in file order" {[logicsim::flops $ctrl_bench_test::flops {sg13g2_dfrbpq_1}] eq {_3_ _1_}}
check "kit cells with a notifier" {
    "sg13g2_dfrbpq_1" in [logicsim::state_cells] && "sg13g2_inv_1" ni [logicsim::state_cells]
}
check "flip-flops by the kit's cells" {[logicsim::flops $ctrl_bench_test::flops] eq {_3_ _1_}}
check_error "netlist without flip-flops" {
    logicsim::flops [file join $ctrl_bench_test::cases flops_none.v] {sg13g2_dfrbpq_1}
} "*holds no flip-flop*"
check_error "escaped instance name" {
    logicsim::flops [file join $ctrl_bench_test::cases flops_escaped.v] {sg13g2_dfrbpq_1}
} "*not a plain identifier*"
check_error "missing netlist" {logicsim::flops [file join $ctrl_bench_test::cases absent.v] {sg13g2_dfrbpq_1}} \
    "*missing netlist*"
check "state module" {
    [logicsim::state_module {{variable top.dut.ctrl.WA} {flop top.dut.ctrl._3_}}] eq [join {
        "module logic_state;" "" "  task automatic lose(output int bits);" "    bits = 0;"
        "    force top.dut.ctrl.WA = 'x;" "    release top.dut.ctrl.WA;" "    bits += \$bits(top.dut.ctrl.WA);"
        "    top.dut.ctrl._3_.notifier = top.dut.ctrl._3_.notifier !== 1'b1;" "    bits += 1;"
        "  endtask" "" "endmodule" ""
    } \n]
}
check_error "state module without registers" {logicsim::state_module {}} "*no register*"
check_error "state module with an unknown kind" {logicsim::state_module {{wire top.x}}} "*unknown register kind*"

# the state module loses a kit flip-flop's state under an unknown reset, and a reset held
# when it returns clears it
proc ctrl_bench_test::flop_states {} {
    variable cases
    set folder [file join $logicsim::root build tests logicsim]
    file mkdir $folder
    set state [logicsim::write [file join $folder flop_state.sv] \
        [logicsim::state_module {{flop flop_state_test.flop._3_}}]]
    logicsim::compile $folder flop_state_test \
        [list [file join $cases flop_state_test.sv] $state {*}[logicsim::cell_models]]
    set log [logicsim::simulate $folder flop_state_test]
    if {![regexp -line {^states = (\S+)$} $log -> states]} {
        error "the flip-flop test printed no states"
    }
    return $states
}
check "kit flip-flop lost and cleared" {[ctrl_bench_test::flop_states] eq "0x0x1"}
