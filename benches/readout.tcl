# usage: tclsh benches/readout.tcl VECTORS [release]
# Post script of the macro and column benches: judges the waveforms that the deck wrote.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl readout.tcl]

lassign $argv vectorFile mode
if {$vectorFile eq "" || $mode ni {"" release}} {
    puts stderr "usage: tclsh benches/readout.tcl VECTORS \[release\]"
    exit 2
}
if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 2
}

set vectors [vectors::read $vectorFile]
set waves [wave::read [file join $env(SIGNOFF_DIR) waves.txt]]
set vdd $env(SIGNOFF_VDD)

puts "words_passed = [readout::words_passed $vectors $waves $vdd]"
puts "access_ns = [format %.4f [readout::access_ns $vectors $waves $vdd]]"
if {$mode eq "release"} {
    puts "release_margin_ns = [format %.4f [readout::release_margin_ns $vectors $waves $vdd]]"
}
