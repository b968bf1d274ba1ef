source [file join [file dirname [info script]] .. tcl cellbench.tcl]

set critical [cellbench::critical_supplies [cellbench::cell]]
dict for {lobe supply} $critical {
    cellbench::note [format "lobe %s closes at %.4f V" $lobe $supply]
}
cellbench::figure vcrit_v [lindex [butterfly::worse $critical] 1]
