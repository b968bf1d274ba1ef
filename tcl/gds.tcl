namespace eval gds {}

# GDSII eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction
proc gds::real8 {bytes} {
    binary scan $bytes cu first
    binary scan [string range $bytes 1 7] H14 hex
    set fraction [expr {wide("0x$hex") / double(wide(1) << 56)}]
    set value [expr {$fraction * pow(16.0, ($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

# Structures of a GDSII file: name -> list of elements. Coordinates are in metres.
proc gds::read {path} {
    if {![file readable $path]} {
        error "layout $path is missing"
    }
    set handle [open $path rb]
    set data [::read $handle]
    close $handle

    set structures [dict create]
    set unit ""
    set element {}
    set name ""
    set offset 0
    set size [string length $data]
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size || [binary scan $data @${offset}Sucucu length type kind] != 3} {
            error "$path: truncated record at byte $offset"
        }
        if {$length < 4 || $offset + $length > $size} {
            error "$path: bad record length $length at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        switch -- $type {
            3 {
                set unit [gds::real8 [string range $body 8 15]]
            }
            5 {
                set name ""
            }
            6 {
                set name [string trimright $body \0]
                dict set structures $name {}
            }
            8 - 9 - 10 - 11 - 12 - 45 {
                set element [dict create kind [dict get {8 boundary 9 path 10 sref 11 aref 12 text 45 box} $type] \
                    layer -1 datatype 0 width 0 reflect 0 angle 0.0 magnification 1.0]
            }
            13 {
                binary scan $body Su layer
                dict set element layer $layer
            }
            14 - 46 {
                binary scan $body Su datatype
                dict set element datatype $datatype
            }
            15 {
                binary scan $body I width
                dict set element width [expr {abs($width) * $unit}]
            }
            16 {
                binary scan $body I* values
                dict set element xy [lmap value $values {expr {$value * $unit}}]
            }
            18 {
                dict set element cell [string trimright $body \0]
            }
            19 {
                binary scan $body SuSu columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            26 {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
            }
            27 {
                dict set element magnification [gds::real8 $body]
            }
            28 {
                dict set element angle [gds::real8 $body]
            }
            17 {
                if {$name eq "" || ![dict exists $element kind]} {
                    error "$path: element outside a structure"
                }
                dict lappend structures $name $element
                set element {}
            }
            4 {
                set ended 1
                break
            }
        }
    }
    if {!$ended} {
        error "$path: no end of library"
    }
    if {$unit eq ""} {
        error "$path: no units record"
    }
    return $structures
}

proc gds::transform {point placement} {
    lassign $point x y
    lassign $placement dx dy reflect angle magnification
    if {$reflect} {
        set y [expr {-$y}]
    }
    set radians [expr {$angle * acos(-1) / 180.0}]
    set cosine [expr {round(cos($radians) * 1e9) / 1e9}]
    set sine [expr {round(sin($radians) * 1e9) / 1e9}]
    return [list [expr {$dx + $magnification * ($x * $cosine - $y * $sine)}] \
        [expr {$dy + $magnification * ($x * $sine + $y * $cosine)}]]
}

# Every polygon of the top structure and the cells below it, as layer/datatype -> list of
# point lists in um. Paths become their outline, which is exact for Manhattan paths.
proc gds::flatten {structures top} {
    if {![dict exists $structures $top]} {
        error "no structure named $top"
    }
    set shapes [dict create]
    gds::flatten_into shapes $structures $top {{0 0 0 0.0 1.0}} 0
    return $shapes
}

proc gds::flatten_into {shapesName structures name placements depth} {
    upvar 1 $shapesName shapes
    if {$depth > 32} {
        error "cell $name nests too deeply"
    }
    foreach element [dict get $structures $name] {
        set kind [dict get $element kind]
        if {$kind eq "text"} {
            continue
        }
        if {![dict exists $element xy]} {
            error "a $kind element in $name has no coordinates"
        }
        set points {}
        foreach {x y} [dict get $element xy] {
            lappend points [list $x $y]
        }
        if {$kind in {sref aref}} {
            set cell [dict get $element cell]
            if {![dict exists $structures $cell]} {
                error "cell $cell placed in $name is not in the file"
            }
            set origins [list [lindex $points 0]]
            if {$kind eq "aref"} {
                lassign $points origin column row
                set columns [dict get $element columns]
                set rows [dict get $element rows]
                set origins {}
                for {set i 0} {$i < $columns} {incr i} {
                    for {set j 0} {$j < $rows} {incr j} {
                        lappend origins [list \
                            [expr {[lindex $origin 0] + $i * ([lindex $column 0] - [lindex $origin 0]) / $columns + $j * ([lindex $row 0] - [lindex $origin 0]) / $rows}] \
                            [expr {[lindex $origin 1] + $i * ([lindex $column 1] - [lindex $origin 1]) / $columns + $j * ([lindex $row 1] - [lindex $origin 1]) / $rows}]]
                    }
                }
            }
            foreach origin $origins {
                set inner {}
                foreach placement $placements {
                    set local [list {*}$origin [dict get $element reflect] [dict get $element angle] [dict get $element magnification]]
                    lappend inner [gds::compose $local $placement]
                }
                gds::flatten_into shapes $structures $cell $inner [expr {$depth + 1}]
            }
            continue
        }
        if {$kind eq "path"} {
            set points [gds::path_outline $points [dict get $element width]]
        }
        set key [dict get $element layer]/[dict get $element datatype]
        foreach placement $placements {
            set polygon {}
            foreach point $points {
                lassign [gds::transform $point $placement] x y
                lappend polygon [list [expr {round($x * 1e9) / 1e3}] [expr {round($y * 1e9) / 1e3}]]
            }
            dict lappend shapes $key $polygon
        }
    }
}

# placement of a child placed by local inside a cell placed by outer
proc gds::compose {local outer} {
    lassign $local dx dy reflect angle magnification
    lassign $outer outerX outerY outerReflect outerAngle outerMagnification
    lassign [gds::transform [list $dx $dy] $outer] x y
    if {$outerReflect} {
        set angle [expr {-$angle}]
    }
    return [list $x $y [expr {$reflect ^ $outerReflect}] [expr {fmod($angle + $outerAngle + 360.0, 360.0)}] \
        [expr {$magnification * $outerMagnification}]]
}

proc gds::path_outline {points width} {
    if {[llength $points] != 2} {
        error "only straight two-point paths are read"
    }
    lassign $points first second
    lassign $first x1 y1
    lassign $second x2 y2
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        return [list [list [expr {$x1 - $half}] [expr {min($y1, $y2)}]] [list [expr {$x1 + $half}] [expr {min($y1, $y2)}]] \
            [list [expr {$x1 + $half}] [expr {max($y1, $y2)}]] [list [expr {$x1 - $half}] [expr {max($y1, $y2)}]]]
    }
    if {$y1 == $y2} {
        return [list [list [expr {min($x1, $x2)}] [expr {$y1 - $half}]] [list [expr {max($x1, $x2)}] [expr {$y1 - $half}]] \
            [list [expr {max($x1, $x2)}] [expr {$y1 + $half}]] [list [expr {min($x1, $x2)}] [expr {$y1 + $half}]]]
    }
    error "only Manhattan paths are read"
}

# A Manhattan polygon as rectangles {x1 y1 x2 y2}, cut into horizontal slabs.
proc gds::rectangles {polygon} {
    set ys {}
    set edges {}
    set count [llength $polygon]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $polygon $i] xa ya
        lassign [lindex $polygon [expr {($i + 1) % $count}]] xb yb
        lappend ys $ya
        if {$xa == $xb && $ya != $yb} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        } elseif {$xa != $xb && $ya != $yb} {
            error "polygon with a slanted edge"
        }
    }
    set ys [lsort -real -unique $ys]
    set result {}
    for {set i 0} {$i + 1 < [llength $ys]} {incr i} {
        set low [lindex $ys $i]
        set high [lindex $ys [expr {$i + 1}]]
        set middle [expr {($low + $high) / 2.0}]
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom < $middle && $middle < $top} {
                lappend crossings $x
            }
        }
        foreach {left right} [lsort -real $crossings] {
            lappend result [list $left $low $right $high]
        }
    }
    return $result
}
