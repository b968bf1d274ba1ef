# column pitch and the five Metal2 tracks (x centre and width, um); the bitline vias of two
# abutted columns sit side by side, and Magic's GDS reader merges Via1 cuts 0.22 um apart into
# one contact, so the write bitlines keep 0.43 um between the neighbours' vias
set column_width 5.21
set row_height 3.06
set track_wbl  {0.215 0.20}
set track_vdd  {0.625 0.20}
set track_rbl  {1.515 0.20}
set track_vss  {2.605 0.20}
set track_wblb {4.995 0.20}

# the periphery's switched supplies run in pieces further right, and stop short of the cells' VDD
set periphery_vdd {0.795 0.20}

# Metal3 wordlines of a row, centre above the row's lower edge
set rwl_y 0.56
set wwl_y 2.50

# space between the top of the periphery and row 0
set periphery_gap 0.40

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here rf_cell.tcl]

proc label_at {name layer x1 y1 x2 y2 {side c}} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name $side $layer
    port make
}

# instance with its origin at x y, mirrored about that point's horizontal line on request
proc place {cell x y {flip 0}} {
    if {$flip} {
        getcell $cell child 0 0 parent ${x}um ${y}um v
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    select clear
}

proc draw_rf_column {} {
    global column_width row_height track_wbl track_vdd track_rbl track_vss track_wblb
    global rwl_y wwl_y periphery_gap periphery_vdd here
    set w $column_width
    set h $row_height
    set tracks [list $track_wbl $track_vdd $track_rbl $track_vss $track_wblb]

    draw_rf_cell

    source [file join $here rf_periphery.tcl]
    set height [draw_rf_periphery $w {*}[lreplace $tracks 1 1 $periphery_vdd]]

    load rf_column -silent
    select top cell
    erase *
    place rf_periphery 0 0

    # sixteen rows, mirrored in pairs so that each pair shares its VDD rail
    set y0 [expr {$height + $periphery_gap}]
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2} {
            place rf_cell 0 [expr {$y0 + ($row + 1) * $h}] 1
        } else {
            place rf_cell 0 [expr {$y0 + $row * $h}]
        }
    }
    set top [expr {$y0 + 16 * $h}]

    # rails to the supply tracks, one Via1 on every shared rail
    for {set edge 0} {$edge <= 16} {incr edge} {
        set y [expr {$y0 + $edge * $h}]
        if {$edge == 0} {set y [expr {$y + 0.15}]}
        if {$edge == 16} {set y [expr {$y - 0.15}]}
        set x [lindex [expr {$edge % 2 ? $track_vdd : $track_vss}] 0]
        rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }

    # the substrate ties of the two end rows have no mirror to merge with, so they are widened
    set axis [lindex $track_vss 0]
    rect psd [expr {$axis - 0.40}] $y0 [expr {$axis + 0.40}] [expr {$y0 + 0.32}]
    rect psd [expr {$axis - 0.40}] [expr {$top - 0.32}] [expr {$axis + 0.40}] $top

    # Metal2 tracks from the top of the periphery, across the gap
    foreach track $tracks {
        lassign $track x width
        rect metal2 [expr {$x - $width / 2.0}] $height [expr {$x + $width / 2.0}] $top
    }

    # wordline ports on Metal3 at the left edge
    for {set row 0} {$row < 16} {incr row} {
        set base [expr {$y0 + $row * $h}]
        foreach {name offset} [list RWL $rwl_y WWL $wwl_y] {
            set y [expr {$row % 2 ? $base + $h - $offset : $base + $offset}]
            label_at $name$row metal3 0 [expr {$y - 0.10}] 0.40 [expr {$y + 0.10}]
        }
    }

    # bitline and supply ports on Metal2 at the top edge
    foreach name {WBL VDD RBL VSS WBLB} track $tracks {
        lassign $track x width
        label_at $name metal2 [expr {$x - $width / 2.0}] [expr {$top - 0.40}] [expr {$x + $width / 2.0}] $top
    }

    # periphery ports, repeated in the top cell on the metal that the periphery labels
    foreach {name layer x1 y1 x2 y2} [periphery_ports] {
        label_at $name $layer $x1 $y1 $x2 $y2
    }

    return $top
}

# layer and box of a label in the loaded cell
proc label_place {cell name} {
    select clear
    box values -1um -1um -1um -1um
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1 && $y2 == -1} {error "$cell has no label $name"}
    select area labels
    set layer [lindex [setlabel layer] 0]
    select clear
    return [list $layer $x1 $y1 $x2 $y2]
}

# labels of rf_periphery: name, layer and box of each
proc periphery_ports {} {
    set ports {}
    load rf_periphery -silent
    foreach name {D WE PRE_N STROBE RST_N CLAMP DOUT VDDR VDDW} {
        lappend ports $name {*}[label_place rf_periphery $name]
    }
    load rf_column -silent
    return $ports
}

if {![info exists rf_column_no_write]} {
    draw_rf_column
    load rf_column -silent
    file mkdir [file join $root build layout]
    gds write [file join $root build layout rf_column.gds]
    quit -noprompt
}
