# usage: tclsh benches/readout.tcl VECTORS [release|once|words|held]
# Post script of the macro and column benches: judges the waveforms that the deck wrote. The
# macro benches give "words", because their rows read the word count alone, and the standby
# benches "held", which counts the preloaded cells that keep their data.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl readout.tcl]

lassign $argv vectorFile mode
if {$vectorFile eq "" || $mode ni {"" release once words held}} {
    puts stderr "usage: tclsh benches/readout.tcl VECTORS \[release|once|words|held\]"
    exit 2
}
if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 2
}

set vectors [vectors::read $vectorFile]
set waves [wave::read [file join $env(SIGNOFF_DIR) waves.txt]]
set vdd $env(SIGNOFF_VDD)

# Each figure stands alone. A figure that cannot be measured (for example no output reached its
# expected level) is left out, so its row fails as not measured while the others are still judged.
set once [expr {$mode eq "once"}]
set log [file join $env(SIGNOFF_DIR) run.log]
if {$mode eq "held"} {
    set figures [list cells_held {readout::check_log $log; readout::cells_held $vectors $waves $vdd} %d]
} else {
    set figures [list words_passed {readout::words_passed $vectors $waves $vdd $once} %d]
}
if {$mode ni {words held}} {
    lappend figures access_ns {readout::access_ns $vectors $waves $vdd} %.4f
}
if {$mode eq "release"} {
    lappend figures release_margin_ns {readout::release_margin_ns $vectors $waves $vdd} %.4f
}
if {$once} {
    lappend figures double_crossings {readout::double_crossings $vectors $waves $vdd} %d
    lappend figures loop_skew_ns {readout::loop_skew_ns $vectors $waves $vdd} %.4f
    lappend figures select_spare_ns {readout::select_spare_ns $vectors $waves $vdd} %.4f
}
set printed 0
foreach {name script format} $figures {
    if {[catch $script value]} {
        puts stderr "$name not measured: $value"
    } else {
        puts "$name = [format $format $value]"
        incr printed
    }
}
if {$printed == 0} {
    exit 1
}
