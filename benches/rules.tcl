# usage: tclsh benches/rules.tcl LAYOUT CELL [check]
# With check, the script fails when a figure breaks its rule.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rules.tcl]

lassign $argv layout cell mode
if {$cell eq "" || $mode ni {"" check}} {
    puts stderr "usage: tclsh benches/rules.tcl LAYOUT CELL \[check\]"
    exit 2
}
set shapes [gds::flatten [gds::read [file join $root $layout]] $cell]
set distance [rules::tie_distance $shapes]
puts [format "tie_distance_um = %.3f" $distance]
set violations [rules::wide_spacing $shapes]
foreach violation $violations {
    puts stderr "wide-line space below [lindex $violation 1] um on [lindex $violation 0]: [lrange $violation 2 end]"
}
puts "wide_spacing_violations = [llength $violations]"

if {$mode eq "check"} {
    set failed 0
    if {$distance > 20.0} {
        puts stderr [format "LU.b broken: N+ active lies %.3f um from the nearest substrate tie" $distance]
        set failed 1
    }
    if {[llength $violations] > 0} {
        puts stderr "wide-metal spacing broken in [llength $violations] places"
        set failed 1
    }
    exit $failed
}
