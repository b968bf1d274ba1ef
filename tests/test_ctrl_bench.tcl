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
