source [file join [file dirname [info script]] gds.tcl]

namespace eval rules {
    variable layers {activ 1/0 cont 6/0 nwell 31/0 psd 14/0 metal1 8/0 metal2 10/0 metal3 30/0
        metal4 50/0 metal5 67/0 topmetal2 134/0}

    # layer, width above which a line is wide, run above which the wide space applies, that space
    variable wide {
        metal1 0.30 1.0 0.22
        metal2 0.39 1.0 0.24 metal3 0.39 1.0 0.24 metal4 0.39 1.0 0.24 metal5 0.39 1.0 0.24
        metal1 10.0 10.0 0.60 metal2 10.0 10.0 0.60 metal3 10.0 10.0 0.60 metal4 10.0 10.0 0.60
        metal5 10.0 10.0 0.60
        topmetal2 5.0 50.0 5.0
    }
}

proc rules::rects {shapes layer} {
    variable layers
    set key [dict get $layers $layer]
    set result {}
    if {[dict exists $shapes $key]} {
        foreach polygon [dict get $shapes $key] {
            lappend result {*}[gds::rectangles $polygon]
        }
    }
    return $result
}

proc rules::inside {x y rectangles} {
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

proc rules::distance {x y rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0.0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0.0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# LU.b: the largest distance from N+ active outside the N-well to a contacted p+ tie outside
# the N-well, in um. N+ active is sampled on a grid of step um and at its corners; a tie is
# measured at its contacts, which lie at most a contact enclosure inside its active.
proc rules::tie_distance {shapes {step 0.25}} {
    set activ [rules::rects $shapes activ]
    set psd [rules::rects $shapes psd]
    set nwell [rules::rects $shapes nwell]
    if {[llength $activ] == 0} {
        error "the layout has no active area"
    }

    set ties {}
    foreach contact [rules::rects $shapes cont] {
        lassign $contact x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {[rules::inside $x $y $activ] && [rules::inside $x $y $psd] && ![rules::inside $x $y $nwell]} {
            lappend ties $contact
        }
    }

    if {[llength $ties] == 0} {
        error "the layout has no contacted substrate tie"
    }

    set worst -1.0
    foreach rectangle $activ {
        lassign $rectangle x1 y1 x2 y2
        set xs [list $x1 $x2]
        for {set x [expr {$x1 + $step}]} {$x < $x2} {set x [expr {$x + $step}]} {
            lappend xs $x
        }
        set ys [list $y1 $y2]
        for {set y [expr {$y1 + $step}]} {$y < $y2} {set y [expr {$y + $step}]} {
            lappend ys $y
        }
        foreach x $xs {
            foreach y $ys {
                if {[rules::inside $x $y $psd] || [rules::inside $x $y $nwell]} {
                    continue
                }
                set nearest Inf
                foreach tie $ties {
                    set nearest [expr {min($nearest, [rules::distance $x $y $tie])}]
                }
                set worst [expr {max($worst, $nearest)}]
            }
        }
    }
    if {$worst < 0} {
        error "the layout has no N+ active outside an N-well"
    }
    return $worst
}

# Rectangles that continue one another (same span, touching ends) joined into one.
proc rules::join_runs {rectangles} {
    foreach axis {vertical horizontal} {
        set groups [dict create]
        foreach rectangle $rectangles {
            lassign $rectangle x1 y1 x2 y2
            set key [expr {$axis eq "vertical" ? [list $x1 $x2] : [list $y1 $y2]}]
            dict lappend groups $key $rectangle
        }
        set rectangles {}
        dict for {key members} $groups {
            set index [expr {$axis eq "vertical" ? 1 : 0}]
            set members [lsort -real -index $index $members]
            set current [lindex $members 0]
            foreach rectangle [lrange $members 1 end] {
                lassign $current cx1 cy1 cx2 cy2
                lassign $rectangle x1 y1 x2 y2
                if {$axis eq "vertical" && $y1 <= $cy2} {
                    set current [list $cx1 $cy1 $cx2 [expr {max($cy2, $y2)}]]
                } elseif {$axis eq "horizontal" && $x1 <= $cx2} {
                    set current [list $cx1 $cy1 [expr {max($cx2, $x2)}] $cy2]
                } else {
                    lappend rectangles $current
                    set current $rectangle
                }
            }
            lappend rectangles $current
        }
    }
    return $rectangles
}

# Pairs of a wide line and another shape of its layer that face each other over more than the
# run at less than the wide space. Shapes that touch are one net piece and are not compared.
proc rules::wide_spacing {shapes} {
    variable wide
    set violations {}
    foreach {layer width run space} $wide {
        set rectangles [rules::join_runs [rules::rects $shapes $layer]]
        foreach line $rectangles {
            lassign $line lx1 ly1 lx2 ly2
            if {min($lx2 - $lx1, $ly2 - $ly1) <= $width + 1e-6} {
                continue
            }
            foreach other $rectangles {
                if {$other eq $line} {
                    continue
                }
                lassign $other ox1 oy1 ox2 oy2
                set gapX [expr {max($ox1 - $lx2, $lx1 - $ox2)}]
                set gapY [expr {max($oy1 - $ly2, $ly1 - $oy2)}]
                set overlapX [expr {min($lx2, $ox2) - max($lx1, $ox1)}]
                set overlapY [expr {min($ly2, $oy2) - max($ly1, $oy1)}]
                if {($gapX > 0 && $gapX < $space - 1e-6 && $overlapY > $run)
                        || ($gapY > 0 && $gapY < $space - 1e-6 && $overlapX > $run)} {
                    set pair [list $layer $space {*}[lsort [list $line $other]]]
                    if {$pair ni $violations} {
                        lappend violations $pair
                    }
                }
            }
        }
    }
    return $violations
}
