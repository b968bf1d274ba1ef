source [file join [file dirname [info script]] .. tcl rules.tcl]

namespace eval rules_test {
    variable folder [file join [file dirname [info script]] .. build tests rules]
    file mkdir $folder
}

# small GDSII writer for layouts drawn at test time, 1 nm database unit
proc rules_test::record {type kind {body ""}} {
    return [binary format Sucuc [expr {4 + [string length $body]}] $type $kind]$body
}

proc rules_test::name {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc rules_test::box {layer x1 y1 x2 y2} {
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    lassign [split $layer /] number datatype
    return [rules_test::record 8 0][rules_test::record 13 2 [binary format S $number]][rules_test::record 14 2 [binary format S $datatype]][rules_test::record 16 3 [binary format I* $points]][rules_test::record 17 0]
}

# structures: name -> list of element strings
proc rules_test::write {file structures} {
    set units [binary format H16H16 3e4189374bc6a7ef 3944b82fa09b5a51]
    set text [rules_test::record 0 2 [binary format S 600]][rules_test::record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append text [rules_test::record 2 6 [rules_test::name test]][rules_test::record 3 5 $units]
    dict for {name elements} $structures {
        append text [rules_test::record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]][rules_test::record 6 6 [rules_test::name $name]]
        append text [join $elements ""][rules_test::record 7 0]
    }
    append text [rules_test::record 4 0]
    set path [file join $rules_test::folder $file]
    set handle [open $path wb]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc rules_test::shapes {file structures} {
    return [gds::flatten [gds::read [rules_test::write $file $structures]] top]
}

# p+ tie of 1 um with one contact in its middle
proc rules_test::tie {x y} {
    return [list [rules_test::box 1/0 $x $y [expr {$x + 1}] [expr {$y + 1}]] \
        [rules_test::box 14/0 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]] \
        [rules_test::box 6/0 [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 0.6}] [expr {$y + 0.6}]]]
}

# known eight-byte reals
check "eight-byte real of 90" {abs([gds::real8 [binary format H16 425a000000000000]] - 90.0) < 1e-9}
check "eight-byte real of 1 nm" {abs([gds::real8 [binary format H16 3944b82fa09b5a51]] - 1e-9) < 1e-20}

# N+ at the origin, tie 15 um to the right: farthest N+ point (0, 0) sees the contact at
# (15.4, 0.4), 15.405 um away
set nplus [rules_test::box 1/0 0 0 1 1]
set distance [rules::tie_distance [rules_test::shapes near.gds [dict create top [list $nplus {*}[rules_test::tie 15 0]]]]]
check "tie 15 um away" {abs($distance - 15.405) < 0.01}
set distance [rules::tie_distance [rules_test::shapes far.gds [dict create top [list $nplus {*}[rules_test::tie 30 0]]]]]
check "tie 30 um away" {abs($distance - 30.403) < 0.01}

# N+ inside a well does not count, nor does a tie inside a well
set welled [list [rules_test::box 1/0 40 0 41 1] [rules_test::box 31/0 39 -1 42 2]]
set distance [rules::tie_distance [rules_test::shapes welled.gds [dict create top [list $nplus {*}[rules_test::tie 15 0] {*}$welled]]]]
check "N+ in a well is left out" {abs($distance - 15.405) < 0.01}
set wellTie [list {*}[rules_test::tie 5 0] [rules_test::box 31/0 4 -1 7 2]]
set distance [rules::tie_distance [rules_test::shapes welltie.gds [dict create top [list $nplus {*}$wellTie {*}[rules_test::tie 15 0]]]]]
check "tie in a well is left out" {abs($distance - 15.405) < 0.01}
check_error "no tie" {rules::tie_distance [rules_test::shapes notie.gds [dict create top [list $nplus]]]} "*no contacted substrate tie*"

# a tie from a subcell turned by 90 degrees about its origin lands at 15 to 16 um only
# if the turn is counterclockwise
set turned [binary format H16 425a000000000000]
set placement [rules_test::record 10 0][rules_test::record 18 6 [rules_test::name tie]][rules_test::record 26 1 [binary format S 0]][rules_test::record 28 5 $turned][rules_test::record 16 3 [binary format I2 {16000 0}]][rules_test::record 17 0]
set distance [rules::tie_distance [rules_test::shapes turned.gds [dict create tie [rules_test::tie 0 0] top [list $nplus $placement]]]]
check "tie in a turned subcell" {abs($distance - 15.405) < 0.01}

# wide Metal2 (0.5 um) beside a narrow line over 3 um
proc rules_test::metal2 {file left right} {
    return [llength [rules::wide_spacing [rules_test::shapes $file [dict create top [list \
        [rules_test::box 10/0 {*}$left] [rules_test::box 10/0 {*}$right]]]]]]
}
check "Metal2 wide line 0.23 um from a line" {[rules_test::metal2 m2a.gds {0 0 0.5 3} {0.73 0 0.93 3}] == 1}
check "Metal2 wide line, narrow line first" {[rules_test::metal2 m2b.gds {0 0 0.2 3} {0.43 0 0.93 3}] == 1}
check "Metal2 wide line 0.25 um from a line" {[rules_test::metal2 m2c.gds {0 0 0.5 3} {0.75 0 0.95 3}] == 0}
check "Metal2 lines 0.3 um wide are not wide" {[rules_test::metal2 m2d.gds {0 0 0.3 3} {0.53 0 0.83 3}] == 0}
check "Metal2 run of 0.8 um" {[rules_test::metal2 m2e.gds {0 0 0.5 0.8} {0.73 0 0.93 0.8}] == 0}
check "two wide lines counted once" {[rules_test::metal2 m2f.gds {0 0 0.5 3} {0.73 0 1.23 3}] == 1}
check "Metal2 wide line split in two pieces" {[llength [rules::wide_spacing [rules_test::shapes m2g.gds [dict create top [list \
    [rules_test::box 10/0 0 0 0.5 0.3] [rules_test::box 10/0 0 0.3 0.5 3] [rules_test::box 10/0 0.73 0 0.93 3]]]]]] == 1}
check "Metal1 line of exactly 0.30 um is not wide" {[llength [rules::wide_spacing [rules_test::shapes m1c.gds [dict create top [list \
    [rules_test::box 8/0 0.28 16.02 2.75 16.32] [rules_test::box 8/0 0.65 16.52 4.5 16.82]]]]]] == 0}
check "Metal1 wide line 0.21 um from a line" {[llength [rules::wide_spacing [rules_test::shapes m1a.gds [dict create top [list \
    [rules_test::box 8/0 0 0 0.35 3] [rules_test::box 8/0 0.56 0 0.76 3]]]]]] == 1}
check "Metal1 wide line 0.23 um from a line" {[llength [rules::wide_spacing [rules_test::shapes m1b.gds [dict create top [list \
    [rules_test::box 8/0 0 0 0.35 3] [rules_test::box 8/0 0.58 0 0.78 3]]]]]] == 0}

# missing and garbled layouts
check_error "missing layout" {gds::read [file join $rules_test::folder none.gds]} "*missing*"
set whole [rules_test::write whole.gds [dict create top [list $nplus]]]
set handle [open $whole rb]
set bytes [read $handle]
close $handle
set cut [file join $rules_test::folder cut.gds]
set handle [open $cut wb]
puts -nonewline $handle [string range $bytes 0 end-6]
close $handle
check_error "truncated layout" {gds::read $cut}
set handle [open $cut wb]
puts -nonewline $handle "not a layout at all"
close $handle
check_error "text in place of a layout" {gds::read $cut}
