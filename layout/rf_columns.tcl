# abutted columns, COLUMNS of them (2 or 3), run from the project root; sign-off extracts and matches them
#
# Shared nets are labelled on the first column only, so that an abutment which fails to join them
# leaves a net without a port. The column's own nets get its index, so that an abutment which
# joins two of them leaves one port without a net of its own.

set count $env(COLUMNS)
set name [dict get {2 rf_column_pair 3 rf_column_triple} $count]
set shared {WE PRE_N STROBE RST_N CLAMP VDD VDDR VDDW VSS}
for {set row 0} {$row < 16} {incr row} {lappend shared WWL$row RWL$row}

set rf_column_no_write 1
source layout/rf_column.tcl
set pitch $column_width

gds readonly true
gds read build/layout/rf_column.gds

# ports of rf_column in order, from its schematic
set handle [open spice/rf_column.sp]
set text [read $handle]
close $handle
regexp -line {^\.subckt rf_column (.*)$} $text -> ports

# label places in rf_column
load rf_column -silent
set places {}
foreach port $ports {
    lappend places $port [label_place rf_column $port]
}

proc label_columns {places count pitch shared} {
    foreach {port place} $places {
        lassign $place layer x1 y1 x2 y2
        for {set column 0} {$column < $count} {incr column} {
            if {$port in $shared} {
                if {$column > 0} {continue}
                set label $port
            } else {
                set label $port$column
            }
            set dx [expr {$column * $pitch}]
            label_at $label $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
        }
    }
}

load $name -silent
for {set column 0} {$column < $count} {incr column} {
    place rf_column [expr {$column * $pitch}] 0
}
label_columns $places $count $pitch $shared

gds write build/layout/$name.gds
quit -noprompt
