# usage: tclsh benches/march.tcl
# Post script of the march deck: counts the accesses that reached the banks and reads the self-test's flags.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl readout.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 2
}
set waves [wave::read [file join $env(SIGNOFF_DIR) waves.txt]]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]

proc pulses {waves names half} {
    set count 0
    foreach name $names {
        incr count [llength [wave::crossings [readout::wave $waves $name] $half rise]]
    }
    return $count
}

puts "writes = [pulses $waves {wpulse0 wpulse1} $half]"
puts "reads = [pulses $waves {rpulse0 rpulse1} $half]"
puts "bist_fail = [expr {[pulses $waves bist_fail $half] > 0 ? 1 : 0}]"
puts "bist_done = [expr {[pulses $waves bist_done $half] > 0 ? 1 : 0}]"
