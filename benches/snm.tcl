source [file join [file dirname [info script]] .. tcl cellbench.tcl]

# with zero offsets the sign set makes no difference
set supply [cellbench::setting VDD]
set curves [dict get [lindex [cellbench::butterfly_sweep [cellbench::cell] q1 0 [list $supply]] 0] q1]

set lobes [butterfly::lobes {*}$curves]
cellbench::note [format "lobe of Q=0 %.1f mV, lobe of Q=1 %.1f mV" \
    [expr {[dict get $lobes q0] * 1e3}] [expr {[dict get $lobes q1] * 1e3}]]
cellbench::figure hold_snm_mv [expr {[butterfly::snm {*}$curves] * 1e3}]
