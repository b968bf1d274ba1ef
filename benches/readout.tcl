# usage: tclsh benches/readout.tcl VECTORS [release|once|words|held|wake|entry]
# Post script of the macro and column benches: judges the waveforms that the deck wrote. The
# macro benches give "words", because their rows read the word count alone, and the standby
# benches "held", which counts the preloaded cells that keep their data. The wake benches give
# "wake" and the entry bench "entry".
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl readout.tcl]

lassign $argv vectorFile mode
if {$vectorFile eq "" || $mode ni {"" release once words held wake entry}} {
    puts stderr "usage: tclsh benches/readout.tcl VECTORS \[release|once|words|held|wake|entry\]"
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
} elseif {$mode eq "wake"} {
    # the wordlines are judged from time zero to the first clock edge, through the whole wake
    set figures [list words_passed {readout::check_log $log; readout::words_passed $vectors $waves $vdd} %d \
        wake_ns {readout::wake_ns $waves $vdd} %.4f \
        wordline_mv {readout::wordline_mv $waves 0 [readout::clock_edge $vectors $waves $vdd 0]} %.1f]
} elseif {$mode eq "entry"} {
    # The cut write opens word 15's row and the write decoder's dummy row, so those are left out.
    # Every other wordline is judged from the write's edge to the end, and word 0 at the end.
    set figures [list cells_held {readout::check_log $log; readout::cells_held $vectors $waves $vdd 0} %d \
        wordline_mv {readout::wordline_mv $waves [readout::clock_edge $vectors $waves $vdd 0 wclk] \
            [lindex [dict get $waves sleep] 0 end] {*wwl15 *wwld}} %.1f]
} else {
    set figures [list words_passed {readout::words_passed $vectors $waves $vdd $once} %d]
}
if {$mode ni {words held wake entry}} {
    lappend figures access_ns {readout::access_ns $vectors $waves $vdd} %.4f
}
if {$mode eq "release"} {
    lappend figures release_margin_ns {readout::release_margin_ns $vectors $waves $vdd} %.4f
}
# rail droop from the first edge, on the decks that save the switched rails
if {$mode in {release once}} {
    set rails [expr {$once ? {vddr vddw vddl vddo} : {vddr vddw vddl}}]
    foreach rail $rails {
        lappend figures droop_${rail}_mv "readout::droop_mv \$waves \$vdd $rail \[readout::clock_edge \$vectors \$waves \$vdd 0\]" %.1f
    }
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
