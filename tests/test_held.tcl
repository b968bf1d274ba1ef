source [file join [file dirname [info script]] .. tcl readout.tcl]

namespace eval held_test {
    variable vdd 1.32
    variable folder [file join [pwd] build tests held]
    variable stimulus [file join [file dirname [info script]] .. scripts stimulus.tcl]
    file mkdir $folder
}

proc held_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc held_test::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Storage nodes of every preloaded cell at their stored levels on a 1 ns grid to 10 ns, as
# ngspice wrdata writes them with the supply current beside them. changes maps a node to its
# value from 9.5 ns on, so only the last sample sees it.
proc held_test::waves {name vectors {changes {}}} {
    variable vdd
    set levels [dict create vdd#branch 2.6e-6]
    foreach {cell bit} [vectors::stored $vectors] {
        dict set levels ${cell}q [expr {$bit ? $vdd : 0.0}]
        dict set levels ${cell}qb [expr {$bit ? 0.0 : $vdd}]
    }
    set lines [list "time [join [dict keys $levels] { }]"]
    for {set step 0} {$step <= 10} {incr step} {
        set row [list [format %.6e [expr {$step * 1e-9}]]]
        dict for {node level} $levels {
            if {$step == 10 && [dict exists $changes $node]} {
                set level [dict get $changes $node]
            }
            lappend row [format %.6e $level]
        }
        lappend lines [join $row " "]
    }
    return [held_test::write $name "[join $lines \n]\n"]
}

set held_test::vectors [held_test::write held.vec {period 4
start 6
preload 0 aaaa
preload 1 5555
cycle 0 - - 1 0 aaaa
}]
set held_test::data [vectors::read $held_test::vectors]

# preload lines and cell paths
check "two words preloaded" {[dict get $held_test::data preloads] eq {0 43690 1 21845}}
check "32 cells stored, bit 0 of word 0 low and of word 1 high" {[llength [vectors::stored $held_test::data]] == 64
    && [lrange [vectors::stored $held_test::data] 0 3] eq {xdut.xcore.xcol0.xc0_ 0 xdut.xcore.xcol1.xc0_ 1}
    && [lrange [vectors::stored $held_test::data] 32 33] eq {xdut.xcore.xcol0.xc1_ 1}}
set banked [vectors::read [held_test::write banked.vec "words 32\nperiod 4\nstart 6\npreload 17 0008\ncycle 0 - - 0 - -\n"]]
check "word 17 sits in row 1 of bank 1" {[vectors::cell $banked 17 3] eq "xdut.xbanks.xbank1.xcol3.xc1_"
    && [vectors::cell $banked 15 0] eq "xdut.xbanks.xbank0.xcol0.xc15_"}
set critical [vectors::read [held_test::write critical.vec "netlist critical\nperiod 4\nstart 6\npreload 15 0001\ncycle 0 - - 0 - -\n"]]
check "critical row: drawn column 0 flat, load columns by instance" {[vectors::cell $critical 15 0] eq "xcore.xcol0.xc15_"
    && [vectors::cell $critical 15 7] eq "xcore.xcol7.xc15."}
set critical32 [vectors::read [held_test::write critical32.vec "words 32\nnetlist critical\nperiod 4\nstart 6\npreload 31 0001\ncycle 0 - - 0 - -\n"]]
check "critical row of rosmid32: bank 1 under the macro" {[vectors::cell $critical32 31 0] eq "xdut.xbanks.xbank1.xcol0.xc15_"
    && [vectors::cell $critical32 16 2] eq "xdut.xbanks.xbank1.xcol2.xc0."}
check_error "critical row holds no word 7" {vectors::read [held_test::write critical7.vec "netlist critical\nperiod 4\nstart 6\npreload 7 0001\ncycle 0 - - 0 - -\n"]} "*word 7*"
check_error "garbled netlist line" {vectors::read [held_test::write criticalx.vec "netlist whole\nperiod 4\nstart 6\ncycle 0 - - 0 - -\n"]}
check "only bit 3 of word 17 stored high" {[lsearch -all [vectors::stored $banked] 1] eq {7}}
check_error "word preloaded twice" {vectors::read [held_test::write twice.vec "period 4\nstart 6\npreload 3 aaaa\npreload 3 5555\ncycle 0 - - 0 - -\n"]} "*twice*"
check_error "word past the array" {vectors::read [held_test::write past.vec "period 4\nstart 6\npreload 16 aaaa\ncycle 0 - - 0 - -\n"]}
check_error "garbled preload data" {vectors::read [held_test::write bad.vec "period 4\nstart 6\npreload 3 aaxa\ncycle 0 - - 0 - -\n"]}
check_error "preload without data" {vectors::read [held_test::write short.vec "period 4\nstart 6\npreload 3\ncycle 0 - - 0 - -\n"]}

# stimulus: each cell held at its level by .ic, its nodes saved
set stimulus [file join $held_test::folder held.sp]
exec tclsh $held_test::stimulus $held_test::vectors $stimulus
set text [held_test::slurp $stimulus]
check "stored 0 sets q low and qb high" {[string match "*\n.ic v(xdut.xcore.xcol0.xc0_q)=0 v(xdut.xcore.xcol0.xc0_qb)={vdd}\n*" $text]}
check "stored 1 sets q high and qb low" {[string match "*\n.ic v(xdut.xcore.xcol0.xc1_q)={vdd} v(xdut.xcore.xcol0.xc1_qb)=0\n*" $text]}
check "one .ic a cell" {[regexp -all -line {^\.ic } $text] == 32}
check "every node saved" {[regexp -all {\.save|v\(xdut[^)]*\)} $text] == 4 + 2 * 64}
exec tclsh $held_test::stimulus [held_test::write plain.vec "period 4\nstart 6\ncycle 0 - - 0 - -\n"] $stimulus
check "no .ic without a preload" {![string match "*.ic*" [held_test::slurp $stimulus]]}

# held count at the last sample
set waves [wave::read [held_test::waves all.txt $held_test::data]]
check "every cell held" {[readout::cells_held $held_test::data $waves $held_test::vdd] == 32}
set waves [wave::read [held_test::waves flip.txt $held_test::data {xdut.xcore.xcol2.xc1_q 0.0 xdut.xcore.xcol2.xc1_qb 1.32}]]
check "a flipped 1 is lost" {[readout::cells_held $held_test::data $waves $held_test::vdd] == 31}
set waves [wave::read [held_test::waves flip0.txt $held_test::data {xdut.xcore.xcol0.xc0_q 1.32 xdut.xcore.xcol0.xc0_qb 0.0}]]
check "a flipped 0 is lost" {[readout::cells_held $held_test::data $waves $held_test::vdd] == 31}
set waves [wave::read [held_test::waves middle.txt $held_test::data {xdut.xcore.xcol5.xc0_q 0.66 xdut.xcore.xcol5.xc0_qb 0.66 xdut.xcore.xcol6.xc1_qb 0.2}]]
check "cells between the rails are lost" {[readout::cells_held $held_test::data $waves $held_test::vdd] == 30}
set waves [wave::read [held_test::waves sag.txt $held_test::data {xdut.xcore.xcol1.xc0_q 1.20 xdut.xcore.xcol0.xc0_q 0.12}]]
check "a node within a tenth of its rail holds" {[readout::cells_held $held_test::data $waves $held_test::vdd] == 32}
set inverse [vectors::read [held_test::write inverse.vec "period 4\nstart 6\npreload 0 5555\npreload 1 aaaa\ncycle 0 - - 0 - -\n"]]
set waves [wave::read [held_test::waves all.txt $held_test::data]]
check "the inverse pattern holds in no cell" {[readout::cells_held $inverse $waves $held_test::vdd] == 0}
set waves [wave::read [held_test::waves some.txt $held_test::data]]
set waves [dict remove $waves xdut.xcore.xcol9.xc1_qb]
check_error "a node that was not saved" {readout::cells_held $held_test::data $waves $held_test::vdd} "*xc1_qb*"
check_error "nothing preloaded" {readout::cells_held [vectors::read [held_test::write plain.vec "period 4\nstart 6\ncycle 0 - - 0 - -\n"]] $waves $held_test::vdd}

# simulator log
set clean "Using KLU as Direct Linear Solver\nInitial Transient Solution\n"
check "clean log" {[catch {readout::check_log [held_test::write clean.log $clean]}] == 0}
check_error "ignored .ic" {readout::check_log [held_test::write ic.log "Warning : IC on non-existent node - xdut.xcore.xcol0.xc0_qq, ignored\n$clean"]} "*does not exist*"
check_error "transient operating point" {readout::check_log [held_test::write op.log "Note: Transient op started\n$clean"]} "*transient one*"
check "transient from initial conditions" {[catch {readout::check_log [held_test::write uic.log "Operating point simulation skipped by 'uic',\n  now using transient initial conditions.\n"]}] == 0}
check_error "ignored .ic before a transient from initial conditions" {readout::check_log [held_test::write uicic.log "Warning : IC on non-existent node - xdut.xcore.xcol0.xc0_qq, ignored\nOperating point simulation skipped by 'uic',\n"]} "*does not exist*"
check_error "log without an operating point" {readout::check_log [held_test::write none.log "Using KLU as Direct Linear Solver\n"]}
check_error "missing log" {readout::check_log [file join $held_test::folder missing.log]}

# post script in held mode
proc held_test::post {folder vectors} {
    set script [file join [file dirname [info script]] .. benches readout.tcl]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.32 tclsh $script $vectors held 2>@1} output]
    return [list $status $output]
}
set post [file join $held_test::folder post]
file mkdir $post
file copy -force [held_test::waves post.txt $held_test::data {xdut.xcore.xcol2.xc1_q 0.0}] [file join $post waves.txt]
file copy -force [held_test::write post.log $clean] [file join $post run.log]
lassign [held_test::post $post $held_test::vectors] status output
check "post prints the held count alone" {$status == 0 && [string trim $output] eq "cells_held = 31"}
file copy -force [held_test::write post.log "Note: Transient op started\n$clean"] [file join $post run.log]
lassign [held_test::post $post $held_test::vectors] status output
check "post fails after a transient operating point" {$status != 0 && ![string match "*cells_held =*" $output]}
file delete [file join $post run.log]
lassign [held_test::post $post $held_test::vectors] status output
check "post fails without the log" {$status != 0}
