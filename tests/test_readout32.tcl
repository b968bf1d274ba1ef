source [file join [file dirname [info script]] .. tcl readout.tcl]

namespace eval readout32_test {
    variable vdd 1.2
    variable folder [file join [pwd] build tests readout32]
    variable cases [file join [file dirname [info script]] cases]
    variable stimulus [file join [file dirname [info script]] .. scripts stimulus.tcl]
    file mkdir $folder
}

proc readout32_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc readout32_test::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A clock with edges at 10 to 50 ns, 0.1 ns late at the pin, high for 5 ns, in the steps of waves.
proc readout32_test::clock {} {
    variable vdd
    set clock [list 0]
    foreach edge {10 20 30 40 50} {
        lappend clock [expr {$edge + 0.1}] $vdd [expr {$edge + 5.1}] 0
    }
    return $clock
}

# Piecewise-linear waveforms with 50 ps ramps on a 50 ps grid to 60 ns, as ngspice wrdata writes them.
proc readout32_test::waves {name signals} {
    set lines [list "time [join [dict keys $signals] { }]"]
    for {set step 0} {$step <= 1200} {incr step} {
        set time [expr {$step * 0.05e-9}]
        set row [list [format %.6e $time]]
        dict for {signal steps} $signals {
            set value [lindex $steps 0]
            foreach {at next} [lrange $steps 1 end] {
                set begin [expr {$at * 1e-9}]
                if {$time >= $begin + 0.05e-9} {
                    set value $next
                } elseif {$time > $begin} {
                    set value [expr {$value + ($next - $value) * ($time - $begin) / 0.05e-9}]
                    break
                }
            }
            lappend row [format %.6e $value]
        }
        lappend lines [join $row " "]
    }
    return [wave::read [readout32_test::write $name "[join $lines \n]\n"]]
}

# Word 0 (aaaa) then word 31 (5555) read at the edges of 30 and 40 ns, RCLK 0.1 ns late at the pin.
# The outputs move 1.5 ns after the first edge and second ns after the second. extra adds steps to bits.
proc readout32_test::signals {second {extra {}}} {
    variable vdd
    set signals [dict create rclk [readout32_test::clock]]
    for {set bit 0} {$bit < 16} {incr bit} {
        set steps [list 0]
        if {[dict exists $extra $bit]} {
            lappend steps {*}[dict get $extra $bit]
        }
        if {(0xaaaa >> $bit) & 1} {
            lappend steps 31.5 $vdd [expr {40.0 + $second}] 0
        } else {
            lappend steps [expr {40.0 + $second}] $vdd
        }
        dict set signals rdata$bit $steps
    }
    return $signals
}

set readout32_test::vectors [readout32_test::write bank.vec {words 32
period 10
start 10
cycle 1 0 aaaa 0 - -
cycle 1 31 5555 0 - -
cycle 0 - - 1 0 aaaa
cycle 0 - - 1 31 5555
move 3 0.3 0
}]
set readout32_test::data [vectors::read $readout32_test::vectors]

# five address bits
check "32-word file keeps address 31" {[dict get [lindex [dict get $readout32_test::data cycles] 3] raddr] == 31}
check "move is read" {[dict get $readout32_test::data moves] eq {3 {0.3 0}}}
check "16-word file has no fifth bit" {[vectors::pins] eq [vectors::pins 4] && [llength [vectors::pins 4]] == 26}
check "32-word file adds the fifth bits and BIST_EN" {[llength [vectors::pins 5]] == 29 && [lindex [vectors::pins 5] end] eq "bist_en"}

# stimulus: RADDR[4] rises for the read of 31 and falls 0.3 ns after its edge
set stimulus [file join $readout32_test::folder bank.sp]
exec tclsh $readout32_test::stimulus $readout32_test::vectors $stimulus
set text [readout32_test::slurp $stimulus]
check "bank bit of the write port" {[string match "*v_waddr4 src_waddr4 0 PWL(0 0 14.9500n 0 15.0000n {vdd})\n*" $text]}
check "read address moved after the edge" {[string match "*v_raddr4 src_raddr4 0 PWL(0 0 34.9500n 0 35.0000n {vdd} 40.2500n {vdd} 40.3000n 0)*" $text]}
check "BIST_EN held low" {[string match "*v_bist_en src_bist_en 0 PWL(0 0)\n*" $text]}
check "every pin of rosmid32 has a kit driver" {[regexp -all {sg13g2_buf_} $text] == 1 + 1 + 2 + 10 + 16 + 1 + 2}
set banked [readout32_test::write banked.vec "words 32\nbank param\nperiod 10\nstart 10\ncycle 1 15 aaaa 0 - -\ncycle 0 - - 1 15 aaaa\n"]
exec tclsh $readout32_test::stimulus $banked $stimulus
set text [readout32_test::slurp $stimulus]
check "bank from the parameter" {[string match "*v_waddr4 src_waddr4 0 PWL(0 {bank*vdd})*" $text] && [string match "*v_raddr4 src_raddr4 0 PWL(0 {bank*vdd})*" $text]}
check "bank from the parameter leaves the low bits" {[string match "*v_waddr3 src_waddr3 0 PWL(0 0 4.9500n 0 5.0000n {vdd})*" $text]}

# BIST_EN raised with the pins of its cycle
set march [readout32_test::write march.vec "words 32\nperiod 10\nstart 10\nbist 1\ncycle 0 - - 0 - -\ncycle 0 - - 0 - -\ncycle 0 - - 0 - -\n"]
exec tclsh $readout32_test::stimulus $march $stimulus
set text [readout32_test::slurp $stimulus]
check "BIST_EN rises half a period before its cycle" {[string match "*v_bist_en src_bist_en 0 PWL(0 0 14.9500n 0 15.0000n {vdd})\n*" $text]}

# clean reads pass in both modes, and the later read sets the access time
set waves [readout32_test::waves clean.txt [readout32_test::signals 3.4]]
check "clean reads pass" {[readout::words_passed $readout32_test::data $waves 1.2 1] == 2}
check "no double crossing" {[readout::double_crossings $readout32_test::data $waves 1.2] == 0}
check "bank change read is the slower" {abs([readout::access_ns $readout32_test::data $waves 1.2] - 3.3) < 0.01}
set waves [readout32_test::waves early.txt [readout32_test::signals 0.5]]
check "first read is the slower" {abs([readout::access_ns $readout32_test::data $waves 1.2] - 1.4) < 0.01}

# the old bank's word shown again after the new one fails only the read it happens in
set waves [readout32_test::waves second.txt [readout32_test::signals 1.2 {2 {41.5 0 41.8 1.2}}]]
check "twice-crossing bit fails its read" {[readout::words_passed $readout32_test::data $waves 1.2 1] == 1}
check "twice-crossing bit passes without the rule" {[readout::words_passed $readout32_test::data $waves 1.2] == 2}
check "one bit counted" {[readout::double_crossings $readout32_test::data $waves 1.2] == 1}
set waves [readout32_test::waves first.txt [readout32_test::signals 1.2 {0 {30.6 1.2 31.0 0} 4 {30.6 1.2 31.2 0}}]]
check "glitch of a steady bit fails the first read" {[readout::words_passed $readout32_test::data $waves 1.2 1] == 1}
check "two bits counted" {[readout::double_crossings $readout32_test::data $waves 1.2] == 2}

# garbled and missing inputs
set bad {
    "words 24\nperiod 10\nstart 10\ncycle 1 0 aaaa 0 - -\n"
    "words 32\nwords 32\nperiod 10\nstart 10\ncycle 1 0 aaaa 0 - -\n"
    "words 32\nperiod 10\nstart 10\ncycle 1 32 aaaa 0 - -\n"
    "period 10\nstart 10\ncycle 1 0 aaaa 0 - -\ncycle 0 - - 1 0 aaaa\nmove 1 0.3 16\n"
    "period 10\nstart 10\nbank param\ncycle 1 0 aaaa 0 - -\n"
    "words 32\nbank param\nperiod 10\nstart 10\ncycle 1 16 aaaa 0 - -\n"
    "words 32\nbank param\nperiod 10\nstart 10\ncycle 1 0 aaaa 0 - -\ncycle 0 - - 1 0 aaaa\nmove 1 0.3 1\n"
    "words 32\nperiod 10\nstart 10\ncycle 1 0 aaaa 0 - -\ncycle 0 - - 1 0 aaaa\nmove 1 5.0 16\n"
    "words 32\nperiod 10\nstart 10\ncycle 1 0 aaaa 0 - -\ncycle 0 - - 1 0 aaaa\nmove 1 -0.3 16\n"
    "words 32\nperiod 10\nstart 10\ncycle 1 0 aaaa 0 - -\ncycle 0 - - 1 0 aaaa\nmove 2 0.3 16\n"
    "words 32\nperiod 10\nstart 10\ncycle 1 0 aaaa 0 - -\ncycle 0 - - 1 0 aaaa\nmove 1 0.3 x\n"
    "words 32\nperiod 10\nstart 10\ncycle 1 0 aaaa 0 - -\ncycle 0 - - 1 0 aaaa\nmove 1 0.3 16\nmove 1 0.4 17\n"
    "period 10\nstart 10\nbist 0\ncycle 0 - - 0 - -\n"
    "words 32\nperiod 10\nstart 10\nbist 1\ncycle 0 - - 0 - -\n"
    "words 32\nperiod 10\nstart 10\nbist x\ncycle 0 - - 0 - -\n"
}
set index 0
foreach text $bad {
    set path [readout32_test::write bad$index.vec [subst -nocommands -novariables $text]]
    check_error "garbled 32-word file $index" {vectors::read $path}
    incr index
}
set waves [readout32_test::waves norclk.txt [dict remove [readout32_test::signals 1.2] rclk]]
check_error "no clock for the crossing rule" {readout::double_crossings $readout32_test::data $waves 1.2}
set waves [readout32_test::waves nobit.txt [dict remove [readout32_test::signals 1.2] rdata9]]
check_error "a missing output fails the crossing rule" {readout::words_passed $readout32_test::data $waves 1.2 1}

# post script in the mode of the rosmid32 column bench
proc readout32_test::post {folder mode} {
    variable vectors
    set script [file join [file dirname [info script]] .. benches readout.tcl]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh $script $vectors $mode 2>@1} output]
    return [list $status $output]
}
set postFolder [file join $readout32_test::folder post]
file mkdir $postFolder
readout32_test::waves post/waves.txt [readout32_test::signals 1.2 {2 {41.5 0 41.8 1.2}}]
lassign [readout32_test::post $postFolder once] status output
check "post script judges the crossing rule" {$status == 0 && [string match "*words_passed = 1*" $output] && [string match "*double_crossings = 1*" $output]}
lassign [readout32_test::post $postFolder twice] status output
check "unknown mode fails" {$status != 0}
file delete [file join $postFolder waves.txt]
lassign [readout32_test::post $postFolder once] status output
check "missing waveform fails in the crossing mode" {$status != 0}

# march post script: pulses of both banks counted, a flag that rose is reported
proc readout32_test::march {folder} {
    set script [file join [file dirname [info script]] .. benches march.tcl]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh $script 2>@1} output]
    return [list $status $output]
}
set marchFolder [file join $readout32_test::folder march]
file mkdir $marchFolder
readout32_test::waves march/waves.txt [dict create wclk {0 10 1.2} \
    wpulse0 {0 11 1.2 12 0 21 1.2 22 0 31 1.2 32 0} wpulse1 {0 41 1.2 42 0} \
    rpulse0 {0} rpulse1 {0 51 1.2 52 0 55 1.2 56 0} bist_fail {0 53 1.2} bist_done {0}]
lassign [readout32_test::march $marchFolder] status output
check "march writes and reads counted over both banks" {$status == 0 && [string match "*writes = 4*" $output] && [string match "*reads = 2*" $output]}
check "march flags" {[string match "*bist_fail = 1*" $output] && [string match "*bist_done = 0*" $output]}
file delete [file join $marchFolder waves.txt]
lassign [readout32_test::march $marchFolder] status output
check "march post script fails without its waveforms" {$status != 0}

# loop ends of both banks: writes and reads alternate banks, RCLK and WCLK 0.1 ns late at the pin
set loopVectors [vectors::read [readout32_test::write loops.vec {words 32
period 10
start 10
cycle 1 0 aaaa 1 16 5555
cycle 1 16 5555 1 0 aaaa
cycle 1 1 5555 1 17 aaaa
cycle 1 17 aaaa 1 1 5555
}]]
proc readout32_test::loops {name returns} {
    variable vdd
    set clock [readout32_test::clock]
    set signals [dict create rclk $clock wclk $clock]
    dict for {return ends} $returns {
        set steps [list 0]
        foreach {edge end} $ends {
            lappend steps [expr {$edge + 1.0}] $vdd [expr {$edge + 0.1 + $end}] 0
        }
        dict set signals xdut.xbanks.$return $steps
    }
    return [readout32_test::waves $name $signals]
}

# bank 1 writes later by 0.5 ns, bank 1 reads later by 0.1 ns, each latest end after an earlier one
set waves [readout32_test::loops loops1.txt [dict create \
    wdone0 {10 4.0 30 3.6} wdone1 {20 3.5 40 4.5} rdone0 {20 3.8 40 3.6} rdone1 {10 3.7 30 3.9}]]
set ends [readout::loop_ends $loopVectors $waves 1.2]
check "latest write end of bank 0" {abs([dict get $ends write 0] - 4.0) < 0.01}
check "latest write end of bank 1" {abs([dict get $ends write 1] - 4.5) < 0.01}
check "latest read end of bank 1" {abs([dict get $ends read 1] - 3.9) < 0.01}
check "write skew sets the figure" {abs([readout::loop_skew_ns $loopVectors $waves 1.2] - 0.5) < 0.01}

# bank 0 later on both ports, the read by 0.7 ns
set waves [readout32_test::loops loops2.txt [dict create \
    wdone0 {10 4.6 30 3.6} wdone1 {20 3.5 40 4.4} rdone0 {20 4.6 40 3.6} rdone1 {10 3.7 30 3.9}]]
check "read skew sets the figure, bank 0 later" {abs([readout::loop_skew_ns $loopVectors $waves 1.2] - 0.7) < 0.01}

# a return that never falls, a missing return, a bank without reads
set waves [readout32_test::loops stuck.txt [dict create \
    wdone0 {10 4.0 30 3.6} wdone1 {20 3.5 40 4.5} rdone0 {20 3.8} rdone1 {10 3.7 30 3.9}]]
check_error "a return that stays high fails" {readout::loop_ends $loopVectors $waves 1.2} "*rdone0*"
set waves [readout32_test::loops noreturn.txt [dict create \
    wdone0 {10 4.0 30 3.6} wdone1 {20 3.5 40 4.5} rdone0 {20 3.8 40 3.6}]]
check_error "a missing return fails" {readout::loop_skew_ns $loopVectors $waves 1.2} "*rdone1*"
set oneBank [vectors::read [readout32_test::write onebank.vec {words 32
period 10
start 10
cycle 1 0 aaaa 1 16 5555
cycle 1 16 5555 0 - -
}]]
set waves [readout32_test::loops onebank.txt [dict create \
    wdone0 {10 4.0} wdone1 {20 3.5} rdone1 {10 3.7}]]
check_error "a bank without a read fails" {readout::loop_skew_ns $oneBank $waves 1.2} "*read of bank 0*"

# output select spare: read 0, then 16 (bank change), 31 (same bank), 15 (bank change), at the
# edges of 10 to 40 ns with RCLK 0.1 ns late at the pin
set spareVectors [vectors::read [readout32_test::write spare.vec {words 32
period 10
start 10
cycle 0 - - 1 0 aaaa
cycle 0 - - 1 16 5555
cycle 0 - - 1 31 aaaa
cycle 0 - - 1 15 5555
}]]
proc readout32_test::spare {name changes} {
    set signals [dict create rclk [readout32_test::clock]]
    for {set bit 0} {$bit < 16} {incr bit} {
        foreach node [list dout0_$bit dout1_$bit rdata$bit] {
            dict set signals $node 0
        }
    }
    dict for {signal steps} $changes {
        if {$steps eq "none"} {
            dict unset signals $signal
        } else {
            dict set signals xdut.xbanks.$signal $steps
            dict unset signals $signal
        }
    }
    return [readout32_test::waves $name $signals]
}
# Bank 1's change: the buffer takes 0.1 ns and the select reaches the multiplexer 0.4 ns after
# the last new bit, so 0.3 ns to spare. Bank 0's: 0.2 ns and 1.5 ns, so 1.3 ns. The read that
# stays in bank 1 moves data and no select, and is not timed.
set spareBase [dict create seld {0 21.9 1.2 42.3 0} selb {0 22.0 1.2 42.5 0} \
    dout1_0 {0 21.5 1.2 31.5 0} dout1_1 {0 21.6 1.2} dout0_2 {0 41.0 1.2}]
set waves [readout32_test::spare spare1.txt $spareBase]
check "select spare from the bank 1 change" {abs([readout::select_spare_ns $spareVectors $waves 1.2] - 0.3) < 0.01}
set waves [readout32_test::spare spare2.txt [dict merge $spareBase {dout0_2 {0 42.2 1.2}}]]
check "select spare from the bank 0 change" {abs([readout::select_spare_ns $spareVectors $waves 1.2] - 0.1) < 0.01}
set waves [readout32_test::spare spare3.txt [dict merge $spareBase {seld {0 21.7 1.2 42.3 0}}]]
check "a slower buffer takes its delay off the spare" {abs([readout::select_spare_ns $spareVectors $waves 1.2] - 0.1) < 0.01}
set waves [readout32_test::spare spare4.txt [dict merge $spareBase {dout1_1 {0 22.3 1.2}}]]
check "select ahead of the data gives a negative spare" {abs([readout::select_spare_ns $spareVectors $waves 1.2] + 0.4) < 0.01}
set waves [readout32_test::spare spare5.txt [dict merge $spareBase {dout1_1 {0 21.6 1.2 21.8 0 21.85 1.2}}]]
check "the last crossing of a bit is the one timed" {abs([readout::select_spare_ns $spareVectors $waves 1.2] - 0.05) < 0.01}
set waves [readout32_test::spare spare6.txt [dict merge $spareBase {selb {0 22.0 1.2 22.5 0 22.7 1.2 42.5 0}}]]
check_error "a select that moves three times fails" {readout::select_spare_ns $spareVectors $waves 1.2} "*selb crossed half supply 3 times*"
set waves [readout32_test::spare spare7.txt [dict merge $spareBase {seld {0}}]]
check_error "a buffer input that never moves fails" {readout::select_spare_ns $spareVectors $waves 1.2} "*seld crossed half supply 0 times*"
set waves [readout32_test::spare spare8.txt [dict merge $spareBase {selb none}]]
check_error "a missing select fails" {readout::select_spare_ns $spareVectors $waves 1.2} "*selb*"
set waves [readout32_test::spare spare9.txt [dict merge $spareBase {dout1_7 none}]]
check_error "a missing bank output fails" {readout::select_spare_ns $spareVectors $waves 1.2} "*dout1_7*"
set waves [readout32_test::spare spare10.txt [dict merge $spareBase {dout1_0 {0 31.5 1.2} dout1_1 {0} dout0_2 {0}}]]
check_error "no new bit in a bank change fails" {readout::select_spare_ns $spareVectors $waves 1.2} "*not timed*"

# one read timed alone, as the rosmid32 model bench times each read of bank 1
source [file join [file dirname [info script]] .. tcl modelbench.tcl]
set waves [readout32_test::waves alone1.txt [readout32_test::signals 3.4]]
check "first read alone" {abs([readout::access_ns [modelbench::only_read $readout32_test::data 2] $waves 1.2] - 1.4) < 0.01}
check "second read alone, the slower" {abs([readout::access_ns [modelbench::only_read $readout32_test::data 3] $waves 1.2] - 3.3) < 0.01}
set waves [readout32_test::waves alone2.txt [readout32_test::signals 0.5]]
check "second read alone, the faster" {abs([readout::access_ns [modelbench::only_read $readout32_test::data 3] $waves 1.2] - 0.4) < 0.01}
check "the other reads are left out" {[llength [lsearch -all -index 1 -exact [lmap cycle [dict get [modelbench::only_read $readout32_test::data 3] cycles] {list ren [dict get $cycle ren]}] 1]] == 1}
check_error "a cycle without a read fails" {modelbench::only_read $readout32_test::data 0} "*no read*"
check_error "a cycle past the end fails" {modelbench::only_read $readout32_test::data 4} "*no read*"
check_error "a garbled cycle fails" {modelbench::only_read $readout32_test::data x} "*no read*"
