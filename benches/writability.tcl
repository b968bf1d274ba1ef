source [file join [file dirname [info script]] .. tcl cellbench.tcl]

set trip [cellbench::write_trip [cellbench::cell] 2.5]
cellbench::figure write_trip_mv [expr {$trip * 1e3}]
