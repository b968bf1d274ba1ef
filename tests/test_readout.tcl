source [file join [file dirname [info script]] .. tcl readout.tcl]

namespace eval readout_test {
    variable vdd 1.2
    variable folder [file join [pwd] build tests readout]
    file mkdir $folder
}

# Piecewise-linear waveforms on one time grid, written as ngspice wrdata with names.
# Each signal is a start level and a list of (time ns, new level) steps with 50 ps ramps.
proc readout_test::write_waves {name signals} {
    variable folder
    set times {}
    for {set step 0} {$step <= 1200} {incr step} {
        lappend times [expr {$step * 0.05e-9}]
    }
    set path [file join $folder $name]
    set handle [open $path w]
    puts $handle "time [join [dict keys $signals] { }]"
    foreach time $times {
        set row [list [format %.6e $time]]
        dict for {signal steps} $signals {
            set level [lindex $steps 0]
            set value $level
            foreach {at next} [lrange $steps 1 end] {
                set begin [expr {$at * 1e-9}]
                set end [expr {$begin + 0.05e-9}]
                if {$time >= $end} {
                    set value $next
                    set level $next
                } elseif {$time > $begin} {
                    set value [expr {$level + ($next - $level) * ($time - $begin) / ($end - $begin)}]
                    break
                }
            }
            lappend row [format %.6e $value]
        }
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc readout_test::write_vectors {name text} {
    variable folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Write word 0 and 15, then read 0 (aaaa) and 15 (5555) at edges 10, 20, 30, 40 ns.
# RCLK reaches the pin 0.1 ns late. Read 1 ends 2.0 ns after its edge (bit 7), read 2 ends 2.5 ns after (bit 3).
proc readout_test::signals {{slowBit2 3} {lateRead2 2.5} {wrongBit ""}} {
    variable vdd
    set rclk [list 0]
    foreach edge {10 20 30 40 50} {
        lappend rclk [expr {$edge + 0.1}] $vdd [expr {$edge + 5.1}] 0
    }
    set signals [dict create rclk $rclk]
    for {set bit 0} {$bit < 16} {incr bit} {
        set first [expr {(0xaaaa >> $bit) & 1}]
        set second [expr {(0x5555 >> $bit) & 1}]
        set steps [list 0]
        if {$first} {
            lappend steps [expr {$bit == 7 ? 32.1 : 31.6}] $vdd
        }
        set delay [expr {$bit == $slowBit2 ? $lateRead2 : 1.2}]
        if {$bit eq $wrongBit} {
            set second $first
        }
        if {$second != $first} {
            lappend steps [expr {40.1 + $delay}] [expr {$second ? $vdd : 0}]
        }
        dict set signals rdata$bit $steps
    }
    return $signals
}

set readout_test::vectors [readout_test::write_vectors good.vec {period 10
start 10
cycle 1 0 aaaa 0 - -
cycle 1 15 5555 0 - -
cycle 0 - - 1 0 aaaa
cycle 0 - - 1 15 5555
}]
set readout_test::vectorData [vectors::read $readout_test::vectors]

# every bit right, the slow bit sets the access time
set waves [wave::read [readout_test::write_waves good.txt [readout_test::signals]]]
check "two words pass" {[readout::words_passed $readout_test::vectorData $waves 1.2] == 2}
check "access time is the slowest bit" {abs([readout::access_ns $readout_test::vectorData $waves 1.2] - 2.5) < 0.01}

# the later read in the first read
set signals [readout_test::signals 3 1.2]
dict set signals rdata7 [list 0 33.1 1.2]
set waves [wave::read [readout_test::write_waves first_late.txt $signals]]
check "the worst read is found when it comes first" {abs([readout::access_ns $readout_test::vectorData $waves 1.2] - 3.0) < 0.01}

# one wrong bit fails its word only
set waves [wave::read [readout_test::write_waves wrong.txt [readout_test::signals 3 2.5 9]]]
check "a wrong bit fails one word" {[readout::words_passed $readout_test::vectorData $waves 1.2] == 1}

# a bit read at mid-rail is no pass
set signals [readout_test::signals]
dict set signals rdata0 [list 0 41.3 0.6]
set waves [wave::read [readout_test::write_waves middle.txt $signals]]
check "a mid-rail bit fails" {[readout::words_passed $readout_test::vectorData $waves 1.2] == 1}

# release margin: the wordline crosses 10% 45 ps into its fall and the bitline 5 ps into its rise
proc readout_test::release_signals {first second} {
    set signals [readout_test::signals]
    dict set signals xdut.xcore.wwl0 [list 0 11.0 1.2 16.0 0]
    dict set signals xdut.xcore.wwl15 [list 0 21.0 1.2 26.0 0]
    dict set signals xdut.xcore.wbl0 [list 1.2 10.8 0 [expr {16.0 + $first}] 1.2 20.8 0 [expr {26.0 + $second}] 1.2]
    dict set signals xdut.xcore.wblb0 [list 1.2]
    return $signals
}
set waves [wave::read [readout_test::write_waves release_a.txt [readout_test::release_signals 0.4 0.7]]]
check "release margin, smaller first" {abs([readout::release_margin_ns $readout_test::vectorData $waves 1.2] - 0.36) < 0.005}
set waves [wave::read [readout_test::write_waves release_b.txt [readout_test::release_signals 0.7 0.4]]]
check "release margin, smaller second" {abs([readout::release_margin_ns $readout_test::vectorData $waves 1.2] - 0.36) < 0.005}
set waves [wave::read [readout_test::write_waves release_c.txt [readout_test::release_signals -0.3 0.7]]]
check "release before the wordline closes is negative" {abs([readout::release_margin_ns $readout_test::vectorData $waves 1.2] + 0.34) < 0.005}

# missing and garbled inputs
check_error "missing wave file" {wave::read [file join $readout_test::folder none.txt]}
check_error "garbled wave file" {wave::read [file join [file dirname [info script]] cases garbled_waves.txt]}
check_error "wave file without names" {wave::read [file join [file dirname [info script]] cases unnamed_waves.txt]}
check_error "missing vector file" {vectors::read [file join $readout_test::folder none.vec]}
check_error "garbled vector file" {vectors::read [file join [file dirname [info script]] cases garbled.vec]}
check_error "read and write of one word in a cycle" {vectors::read [file join [file dirname [info script]] cases same_word.vec]}
set waves [wave::read [readout_test::write_waves noclock.txt [dict remove [readout_test::signals] rclk]]]
check_error "no clock saved" {readout::words_passed $readout_test::vectorData $waves 1.2}
set signals [readout_test::signals]
foreach bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    dict set signals rdata$bit [list 0]
}
set waves [wave::read [readout_test::write_waves stuck.txt $signals]]
check_error "no output moved" {readout::access_ns $readout_test::vectorData $waves 1.2}
check_error "no wordline saved" {readout::release_margin_ns $readout_test::vectorData [wave::read [readout_test::write_waves nowl.txt [readout_test::signals]]] 1.2}

# wave primitives
set ramp [list {0 1e-9 2e-9} {0 1.0 0}]
check "rising crossing" {abs([lindex [wave::crossings $ramp 0.25 rise] 0] - 0.25e-9) < 1e-15}
check "falling crossing" {abs([lindex [wave::crossings $ramp 0.25 fall] 0] - 1.75e-9) < 1e-15}
check "sample between points" {abs([wave::sample $ramp 0.5e-9] - 0.5) < 1e-12}
check_error "sample outside" {wave::sample $ramp 3e-9}
check_error "unknown direction" {wave::crossings $ramp 0.5 up}

# stimulus: enables change half a period ahead of their edge, the clock rises on it
set stimulus [file join $readout_test::folder good.sp]
exec tclsh [file join [file dirname [info script]] .. scripts stimulus.tcl] $readout_test::vectors $stimulus
set handle [open $stimulus r]
set text [read $handle]
close $handle
check "write enable rises half a period early" {[string match "*v_wen src_wen 0 PWL(0 0 4.9500n 0 5.0000n {vdd} 24.9500n {vdd} 25.0000n 0)*" $text]}
check "clock rises on the first edge" {[string match "*v_clk src_clk 0 PWL(0 0 9.9500n 0 10.0000n {vdd} 14.9500n {vdd} 15.0000n 0 *" $text]}
check "every pin has a kit driver" {[regexp -all {sg13g2_buf_} $text] == 1 + 1 + 2 + 8 + 16 + 2}
set slowVectors [readout_test::write_vectors slow.vec {period 50
start 6
cycle 1 0 aaaa 0 - -
cycle 0 - - 0 - -
}]
exec tclsh [file join [file dirname [info script]] .. scripts stimulus.tcl] $slowVectors $stimulus
set handle [open $stimulus r]
set text [read $handle]
close $handle
check "first change of a long cycle just after time zero" {[string match "*v_wen src_wen 0 PWL(0 0 0.0500n 0 0.1000n {vdd} 30.9500n {vdd} 31.0000n 0)*" $text]}
check_error "stimulus from a garbled file" {exec tclsh [file join [file dirname [info script]] .. scripts stimulus.tcl] [file join [file dirname [info script]] cases garbled.vec] $stimulus}

# reset pulses
set resetVectors [readout_test::write_vectors reset.vec {period 10
start 10
cycle 1 0 aaaa 0 - -
cycle 1 1 5555 0 - -
reset 1 0.5 2.0
}]
check "reset line is read" {[dict get [vectors::read $resetVectors] resets] eq {{1 0.5 2.0}}}
exec tclsh [file join [file dirname [info script]] .. scripts stimulus.tcl] $resetVectors $stimulus
set handle [open $stimulus r]
set text [read $handle]
close $handle
check "reset pulls RST_N low half a ns after the second edge for 2 ns" {[string match "*v_rst_n src_rst_n 0 PWL(0 0 3.9500n 0 4.0000n {vdd} 20.4500n {vdd} 20.5000n 0 22.4500n 0 22.5000n {vdd})*" $text]}
check_error "resets out of time order" {vectors::read [file join [file dirname [info script]] cases reset_order.vec]}
check_error "reset past its cycle" {vectors::read [file join [file dirname [info script]] cases reset_long.vec]}

# pauses stop both clocks and move every later edge
set pauseVectors [readout_test::write_vectors pause.vec {period 10
start 10
cycle 1 0 aaaa 0 - -
cycle 0 - - 0 - -
cycle 0 - - 1 0 aaaa
pause 2 300
reset 1 4.0 305
}]
set pauseData [vectors::read $pauseVectors]
check "edge before a pause" {[vectors::edge $pauseData 1] == 20}
check "edge after a pause" {[vectors::edge $pauseData 2] == 330 && [vectors::edge $pauseData 3] == 340}
exec tclsh [file join [file dirname [info script]] .. scripts stimulus.tcl] $pauseVectors $stimulus
set handle [open $stimulus r]
set text [read $handle]
close $handle
check "clock stops through the pause" {[string match "*v_clk src_clk 0 PWL(0 0 9.9500n 0 10.0000n {vdd} 14.9500n {vdd} 15.0000n 0 19.9500n 0 20.0000n {vdd} 24.9500n {vdd} 25.0000n 0 329.9500n 0 330.0000n {vdd} *" $text]}
check "reset held through the pause" {[string match "*v_rst_n src_rst_n 0 PWL(0 0 3.9500n 0 4.0000n {vdd} 23.9500n {vdd} 24.0000n 0 328.9500n 0 329.0000n {vdd})*" $text]}
check "SLEEP held low without a sleep line" {[string match "*v_sleep src_sleep 0 PWL(0 0)*" $text]}
check_error "pause before the first cycle" {vectors::read [readout_test::write_vectors pause0.vec "period 10\nstart 10\ncycle 1 0 aaaa 0 - -\npause 0 100\n"]}
check_error "pause past the last cycle" {vectors::read [readout_test::write_vectors pause9.vec "period 10\nstart 10\ncycle 1 0 aaaa 0 - -\npause 1 100\n"]}
check_error "garbled pause" {vectors::read [readout_test::write_vectors pausex.vec "period 10\nstart 10\ncycle 1 0 aaaa 0 - -\ncycle 1 1 aaaa 0 - -\npause 1 -5\n"]}
check_error "reset past the pause" {vectors::read [readout_test::write_vectors pauselong.vec "period 10\nstart 10\ncycle 1 0 aaaa 0 - -\ncycle 0 - - 0 - -\ncycle 0 - - 0 - -\npause 2 300\nreset 1 4.0 306\n"]}

# sleep: high from time zero to wake, or raised inside a cycle for its width
set sleepVectors [readout_test::write_vectors sleep.vec {period 10
start 40
asleep 12.5
cycle 1 0 aaaa 0 - -
cycle 0 - - 1 0 aaaa
cycle 0 - - 1 0 aaaa
pause 2 300
sleep 1 6.0 200
}]
set sleepData [vectors::read $sleepVectors]
check "asleep line is read" {[dict get $sleepData asleep] == 12.5}
check "sleep line is read" {[dict get $sleepData sleeps] eq {{1 6.0 200}}}
exec tclsh [file join [file dirname [info script]] .. scripts stimulus.tcl] $sleepVectors $stimulus
set handle [open $stimulus r]
set text [read $handle]
close $handle
check "SLEEP falls at 12.5 ns and rises 6 ns after the second edge for 200 ns" {[string match "*v_sleep src_sleep 0 PWL(0 {vdd} 12.4500n {vdd} 12.5000n 0 55.9500n 0 56.0000n {vdd} 255.9500n {vdd} 256.0000n 0)*" $text]}
check "SLEEP has a kit driver" {[string match "*xdrv_sleep sleep src_sleep vdrv 0 sg13g2_buf_2*" $text]}
check_error "asleep past the first edge" {vectors::read [readout_test::write_vectors asleep_late.vec "period 10\nstart 10\nasleep 10\ncycle 1 0 aaaa 0 - -\n"]}
check_error "garbled asleep" {vectors::read [readout_test::write_vectors asleep_bad.vec "period 10\nstart 10\nasleep x\ncycle 1 0 aaaa 0 - -\n"]}
check_error "sleep past the last cycle" {vectors::read [readout_test::write_vectors sleep_far.vec "period 10\nstart 10\ncycle 1 0 aaaa 0 - -\nsleep 1 1.0 5\n"]}
check_error "sleep of no width" {vectors::read [readout_test::write_vectors sleep_zero.vec "period 10\nstart 10\ncycle 1 0 aaaa 0 - -\nsleep 0 1.0 0\n"]}
check_error "sleep lines out of time order" {vectors::read [readout_test::write_vectors sleep_order.vec "period 10\nstart 10\ncycle 1 0 aaaa 0 - -\ncycle 1 1 aaaa 0 - -\nsleep 1 1.0 2\nsleep 0 1.0 2\n"]}

# post script: a figure that cannot be measured is left out, a missing waveform fails the run
proc readout_test::post {folder vectors args} {
    set script [file join [file dirname [info script]] .. benches readout.tcl]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh $script $vectors {*}$args 2>@1} output]
    return [list $status $output]
}
set postFolder [file join $readout_test::folder post]
file mkdir $postFolder
file copy -force [file join $readout_test::folder stuck.txt] [file join $postFolder waves.txt]
lassign [readout_test::post $postFolder $readout_test::vectors] status output
check "stuck outputs give no words and no access time" {$status == 0 && [string match "*words_passed = 0*" $output] && ![string match "*access_ns =*" $output]}
file copy -force [file join $readout_test::folder good.txt] [file join $postFolder waves.txt]
lassign [readout_test::post $postFolder $readout_test::vectors] status output
check "good outputs give both figures" {$status == 0 && [string match "*words_passed = 2*" $output] && [string match "*access_ns = 2.5*" $output]}
lassign [readout_test::post $postFolder $readout_test::vectors words] status output
check "words mode gives the word count alone" {$status == 0 && [string match "*words_passed = 2*" $output] && ![string match "*access_ns*" $output]}
lassign [readout_test::post $postFolder $readout_test::vectors word] status output
check "unknown mode fails the post script" {$status != 0}
file delete [file join $postFolder waves.txt]
lassign [readout_test::post $postFolder $readout_test::vectors] status output
check "missing waveform fails the post script" {$status != 0}

# wake time: SLEEP falls at 5 ns, CLAMP at 40 ns and the internal reset rises at 41 ns
set v $readout_test::vdd
proc readout_test::sleep_waves {name clampFall resetRise {sleepSteps {}}} {
    variable vdd
    if {$sleepSteps eq ""} {
        set sleepSteps [list $vdd 5 0]
    }
    return [wave::read [readout_test::write_waves $name [dict create sleep $sleepSteps \
        clamp [list $vdd $clampFall 0] rst_int_n [list 0 $resetRise $vdd] \
        xcore.wwl3 [list 0 20 0.05 21 0] xcore.rwl0 [list 0 30 0.02 31 0] \
        xcore.wwld [list 0 50 $vdd 51 0] xcore.vddr [list 0 10 $vdd]]]]
}
set waves [readout_test::sleep_waves wake.txt 40 41]
check "wake ends at the later of CLAMP and reset" {abs([readout::wake_ns $waves $v] - 36.0) < 1e-3}
set waves [readout_test::sleep_waves wake_swap.txt 41 40]
check "wake ends at the later, swapped" {abs([readout::wake_ns $waves $v] - 36.0) < 1e-3}
set waves [readout_test::sleep_waves wake_twice.txt 40 41 [list $v 5 0 20 $v 22 0]]
check_error "SLEEP falling twice" {readout::wake_ns $waves $v} "*falls 2 times*"
set waves [readout_test::sleep_waves wake_never.txt 70 41]
check_error "CLAMP never released" {readout::wake_ns $waves $v} "*CLAMP*"
check_error "no SLEEP saved" {readout::wake_ns [dict remove $waves sleep] $v} "*sleep*"

# wordline peak: 50 mV on WWL3 at 20 ns, 20 mV on RWL0 at 30 ns, the dummy row open at 50 ns
set waves [readout_test::sleep_waves peak.txt 40 41]
check "highest wordline before the dummy row opens, the rail left out" {abs([readout::wordline_mv $waves 0 45e-9] - 50.0) < 1e-6}
check "window after the first peak" {abs([readout::wordline_mv $waves 25e-9 45e-9] - 20.0) < 1e-6}
check "an open row counts unless it is left out" {abs([readout::wordline_mv $waves 0 60e-9] - 1200.0) < 1e-6
    && abs([readout::wordline_mv $waves 0 60e-9 {*wwld}] - 50.0) < 1e-6}
check_error "no wordline left" {readout::wordline_mv $waves 0 45e-9 {*wwl3 *rwl0 *wwld}} "*no wordline*"
check_error "window outside the run" {readout::wordline_mv $waves 70e-9 80e-9} "*no wordline*"

# rail droop: VDDR of bank 1 dips to 1.1 V at 20 ns, bank 0's to 1.15 V at 30 ns
set waves [wave::read [readout_test::write_waves droop.txt [dict create \
    xdut.xbanks.xbank0.vddr [list 1.2 30 1.15 31 1.2] xdut.xbanks.xbank1.vddr [list 1.2 20 1.1 21 1.2] \
    xdut.xbanks.xbank0.vddw [list 1.2 5 1.0 6 1.2]]]]
check "deepest droop of either bank" {abs([readout::droop_mv $waves 1.2 vddr 0] - 100.0) < 1e-6}
check "deepest droop after a time" {abs([readout::droop_mv $waves 1.2 vddr 25e-9] - 50.0) < 1e-6}
check "droop before the window left out" {abs([readout::droop_mv $waves 1.2 vddw 10e-9]) < 1e-6}
check "rail names matched whole" {abs([readout::droop_mv [dict create xdut.vddrx [list {0 1e-9} {0 0}] x.vddr [list {0 1e-9} {1.2 1.19}]] 1.2 vddr 0] - 10.0) < 1e-6}
check_error "no such rail" {readout::droop_mv $waves 1.2 vddl 0} "*no vddl*"
