# usage: tclsh benches/sag.tcl [asleep]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cellbench.tcl]
source [file join $root tcl readout.tcl]

lassign $argv mode
if {$mode ni {"" asleep}} {
    puts stderr "usage: tclsh benches/sag.tcl \[asleep\]"
    exit 2
}
set case [expr {$mode eq "asleep" ? "sag_asleep" : "sag"}]

# sag floor from this corner's own butterfly
set critical [lindex [butterfly::worse [cellbench::critical_supplies [cellbench::cell]]] 1]
set floor [expr {$critical + 0.05}]
cellbench::note [format "critical supply %.4f V, sag floor %.4f V" $critical $floor]

# Supply at 1.2 V for the writes and the reads. Both sags fit inside the pause, which
# RST_N spans, so no clock edge meets a low supply.
set vectors [vectors::read [file join $root tests cases $case.vec]]
set stopped [expr {[vectors::edge $vectors 2] + 10.0}]
set restart [expr {[vectors::edge $vectors 3] - 20.0}]
set profile [list 0 1.2 $stopped 1.2]
foreach {ramp level hold} [list 20 0.90 20 20 1.2 10 30 $floor 100 30 1.2 0] {
    set time [expr {[lindex $profile end-1] + $ramp}]
    lappend profile $time $level
    if {$hold > 0} {
        lappend profile [expr {$time + $hold}] $level
    }
}
if {[lindex $profile end-1] > $restart} {
    error "the sags end at [lindex $profile end-1] ns, after the clocks restart"
}
set points {}
foreach {time level} $profile {
    lappend points [format "%.4fn %.4f" $time $level]
}

set outputs {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend outputs rdata$bit
}
set netlist [cellbench::setting NETLIST]
set handle [open $netlist]
set cells [read $handle]
close $handle
set lines [list "* supply sag with the clocks stopped and RST_N low" \
    ".include \"[cellbench::setting HEADER]\"" ".include \"$netlist\""]
if {![regexp -line {^\.subckt rf_column } $cells]} {
    error "rf_column is not in $netlist"
}
# trapezoidal integration: the same words as gear in 8 to 16% less CPU (step study)
lappend lines ".include \"[file join $root benches critical_row.inc]\"" \
    ".include \"[file join $root benches awake.inc]\"" \
    ".include \"[file join $root build stim $case.sp]\"" \
    "vdd vdd 0 PWL([join $points { }])" "vdrv vdrv 0 PWL([join $points { }])" \
    ".options method=trap reltol=1e-4 klu" \
    ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale" \
    "save rclk [join $outputs]" \
    [format "tran 50p %.4fn 0 250p uic" [expr {[vectors::edge $vectors 5] + 1.0}]] \
    "wrdata sag_waves.txt rclk [join $outputs]" \
    ".endc" ".end"
# The transient starts from initial conditions, so no operating point is taken. A singular-matrix
# warning is still let through, as when the deck took one, and every clock edge must still be found
# in the waveforms below.
cellbench::ngspice [cellbench::write sag.sp [join $lines \n]\n] {{^Warning: singular matrix:}}

set waves [wave::read [file join [cellbench::setting DIR] sag_waves.txt]]
cellbench::figure words_passed [readout::words_passed $vectors $waves 1.2]
cellbench::figure floor_v $floor
