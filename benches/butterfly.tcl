source [file join [file dirname [info script]] .. tcl cellbench.tcl]

# asleep the write bitlines float and may settle at 0 V
switch -- $argv {
    "" {set bitlines high}
    asleep {set bitlines low}
    default {error "usage: butterfly.tcl ?asleep?"}
}

set critical [cellbench::critical_supplies [cellbench::cell] $bitlines]
dict for {lobe supply} $critical {
    cellbench::note [format "lobe %s closes at %.4f V" $lobe $supply]
}
cellbench::figure vcrit_v [lindex [butterfly::worse $critical] 1]
