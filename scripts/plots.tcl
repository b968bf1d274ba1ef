# usage: tclsh scripts/plots.tcl BUTTERFLY_RUN RETENTION_RUN VALUES_CSV VALUES32_CSV
# Draws the datasheet curves with gnuplot from the butterfly and retention run folders at fs and
# the values.csv of the sign-off runs of rosmid and rosmid32. The PNG files in doc/ are generated
# by this script.
lassign $argv butterflyRun retentionRun values values32
if {$values32 eq ""} {
    puts stderr "usage: tclsh scripts/plots.tcl BUTTERFLY_RUN RETENTION_RUN VALUES_CSV VALUES32_CSV"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]

# butterfly at the nominal low supply and just above the critical supply
set sweeps {}
foreach {index label} {12 "1.08 V" 94 "0.26 V"} {
    set file [file join $butterflyRun butterfly_1_$index.txt]
    if {![file readable $file]} {
        error "missing sweep $file"
    }
    lappend sweeps $file $label
}
set plot {}
foreach {file label} $sweeps {
    lappend plot "'$file' using 1:3 with lines lw 2 title 'Q from QB, $label'"
    lappend plot "'$file' using 4:1 with lines lw 2 dt 2 title 'QB from Q, $label'"
}
set script [join [list \
    "set terminal pngcairo size 640,560 font ',10'" \
    "set output 'doc/butterfly_fs.png'" \
    "set title 'Hold butterfly, fs, 85 C, 2.5 sigma offsets shrinking the Q=1 lobe (schematic)'" \
    "set xlabel 'QB (V)'" "set ylabel 'Q (V)'" "set size ratio -1" "set grid" \
    "set key top right" \
    "plot [join $plot {, }]"] \n]
exec gnuplot << $script

# retention sweep: read bitline of each offset cell after the hold and the read at 1.2 V
set steps {}
foreach file [lsort -dictionary [glob -nocomplain -directory $retentionRun retention_*.txt]] {
    set handle [open $file r]
    foreach line [split [string trim [read $handle]] \n] {
        if {[llength $line] != 6 || [lindex $line 0] ne "step"} {
            error "unreadable line in $file: $line"
        }
        lappend steps [lrange $line 1 end]
    }
    close $handle
}
if {[llength $steps] == 0} {
    error "no retention steps in $retentionRun"
}
set data {}
foreach step [lsort -real -index 0 -unique $steps] {
    lappend data [join $step " "]
}
set plot {}
foreach column {2 3 4 5} label {"1 written, Q=1 lobe shrunk" "0 written, Q=1 lobe shrunk"
        "1 written, Q=0 lobe shrunk" "0 written, Q=0 lobe shrunk"} {
    lappend plot "'\$data' using 1:$column with linespoints pt 7 ps 0.5 title '$label'"
}
set script [join [list \
    "set terminal pngcairo size 640,420 font ',10'" \
    "set output 'doc/retention_fs.png'" \
    "set title 'Retention, fs, 85 C: read bitline after 1 us at the hold supply (schematic)'" \
    "set xlabel 'hold supply (V)'" "set ylabel 'read bitline after the read (V)'" "set grid" \
    "set key center right" "\$data << EOD" {*}$data "EOD" \
    "plot [join $plot {, }]"] \n]
exec gnuplot << $script

# access time over the corners of both macros
# Corner temperatures, from the limits, for the runs that keep their corner's own temperature.
proc corner_temperatures {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set temperatures [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set rest [string range $text [lindex $block 1] end]
        if {![regexp {name = "([^"]+)"} $rest -> name] || ![regexp {temp = (-?[0-9]+)} $rest -> temp]} {
            error "unreadable corner in $path"
        }
        dict set temperatures $name $temp
    }
    return $temperatures
}

# access_time rows (and the fast and cold one) of a values.csv, as a dict of "corner temp" to ns
proc access_rows {path names temperatures} {
    set handle [open $path r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $rows 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of a values.csv"
    }
    set result [dict create]
    foreach row [lrange $rows 1 end] {
        lassign [split $row ,] name where value
        if {$name ni $names} {
            continue
        }
        if {![regexp {^([a-z]+)(?: temp=(-?[0-9]+))?$} $where -> corner temp]} {
            error "unread place '$where' in $path"
        }
        if {$temp eq ""} {
            if {![dict exists $temperatures $corner]} {
                error "corner $corner of $path is not in the limits"
            }
            set temp [dict get $temperatures $corner]
        }
        dict set result "$corner $temp" $value
    }
    if {[dict size $result] == 0} {
        error "no access_time row in $path"
    }
    return $result
}

set access [access_rows $values access_time \
    [corner_temperatures [file join $root signoff rosmid.limits.toml]]]
set access32 [access_rows $values32 {access_time access_time_fast_cold} \
    [corner_temperatures [file join $root signoff rosmid32.limits.toml]]]
set places {}
foreach corner {tt ss ff fs sf} {
    foreach temp {-20 25 85} {
        if {[dict exists $access "$corner $temp"] || [dict exists $access32 "$corner $temp"]} {
            lappend places "$corner $temp"
        }
    }
}
set data {}
set index 0
foreach place $places {
    # a place that one macro does not run is left empty
    set first NaN
    set second NaN
    if {[dict exists $access $place]} {
        set first [dict get $access $place]
    }
    if {[dict exists $access32 $place]} {
        set second [dict get $access32 $place]
    }
    lappend data "$index \"[lindex $place 0], [lindex $place 1] C\" $first $second"
    incr index
}
set script [join [list \
    "set terminal pngcairo size 720,400 font ',10'" \
    "set output 'doc/access_corners.png'" \
    "set title 'Access time, RCLK to the latest RDATA bit (critical-row benches, extracted column)'" \
    "set ylabel 'ns'" "set yrange \[0:5\]" "set xrange \[-0.6:[expr {[llength $places] - 0.4}]\]" \
    "set style fill solid 0.6" "set boxwidth 0.38" "set xtics rotate by -30" "set grid ytics" \
    "set key top left horizontal" "\$data << EOD" {*}$data "EOD" \
    "plot \$data using (\$1-0.2):3:xtic(2) with boxes title 'rosmid', \$data using (\$1+0.2):4 with boxes title 'rosmid32', 4.0 with lines lw 2 title 'limit'"] \n]
exec gnuplot << $script
