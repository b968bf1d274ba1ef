set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cellbench.tcl]
source [file join $root tcl readout.tcl]
source [file join $root tcl modelbench.tcl]

set supply [cellbench::setting VDD]
set header [cellbench::setting HEADER]
set netlist [cellbench::setting NETLIST]
set work [cellbench::setting DIR]

source [file join $root benches model_blocks.tcl]

set cells [include $netlist]

# critical supply of this corner's cell, from its own butterfly
set critical [lindex [butterfly::worse [cellbench::critical_supplies [cellbench::cell]]] 1]

set read [read_block]
set write [write_block]

# whole read path on transistors, with the drawn column and the supply charge of each access
set vectors [vectors::read [file join $root tests cases model.vec]]
set outputs {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend outputs rdata$bit
}
set edges {}
for {set index 0} {$index <= 3} {incr index} {
    lappend edges [vectors::edge $vectors $index]
}
lassign $edges edge0 edge1 edge2 edge3
set body [join [list ".include \"[file join $root benches critical_row.inc]\"" \
    ".include \"[file join $root benches awake.inc]\"" \
    ".include \"[file join $root build stim model.sp]\"" "vdd vdd 0 {vdd}" "vdrv vdrv 0 {vdd}"] \n]
set log [deck read_path "whole read path, controller to RDATA" $body [format {
save vdd rclk %s vdd#branch
tran 20p %.4fn 0 100p uic
wrdata read_path_waves.txt rclk %s
meas tran q_write integ vdd#branch from=%.4fn to=%.4fn
meas tran q_read integ vdd#branch from=%.4fn to=%.4fn
let write_pj = -1e12 * v(vdd)[0] * q_write
let read_pj = -1e12 * v(vdd)[0] * q_read
echo "write_pj = $&write_pj"
echo "read_pj = $&read_pj"
} [join $outputs] [expr {$edge3 + 0.5}] [join $outputs] $edge0 $edge1 $edge2 $edge3]]
set energy [modelbench::figures $log {write_pj read_pj}]
set waves [wave::read [file join $work read_path_waves.txt]]
set reads 0
foreach cycle [dict get $vectors cycles] {
    incr reads [dict get $cycle ren]
}
set passed [readout::words_passed $vectors $waves $supply]
if {$passed != $reads} {
    error "the transistors read $passed of $reads words right, so their access time means nothing"
}
set transistor [readout::access_ns $vectors $waves $supply]

# model on the same cycles
set parameters [model_parameters $read $write $energy $supply $critical]
cellbench::write parameters.svh [modelbench::parameters $parameters]
cellbench::write stimulus.svh [modelbench::stimulus $vectors $supply]
set model_waves [run_model model_read [list [file join $root benches model_read.sv] \
    [file join $root model rosmid_model.sv] [file join $root model rf_core_model.sv] [file join $root model rf_sleep_model.sv] \
    [file join $root rtl rf_ctrl.sv]]]
set passed [readout::words_passed $vectors $model_waves $supply]
if {$passed != $reads} {
    error "the model read $passed of $reads words right (strobe margin [dict get $read margin] ns)"
}
set model [readout::access_ns $vectors $model_waves $supply]

cellbench::figure access_error_pct [modelbench::error_pct $model $transistor]
cellbench::figure access_model_ns $model
cellbench::figure access_transistor_ns $transistor
cellbench::figure strobe_margin_ns [dict get $read margin]
cellbench::figure write_ns [dict get $write write]
cellbench::figure write_margin_ns [expr {[dict get $write write] - [dict get $write flip]}]
cellbench::figure read_pj [dict get $energy read_pj]
cellbench::figure write_pj [dict get $energy write_pj]
cellbench::figure critical_v $critical

# first and last edge of each return after its own clock, for the controller's constraints
foreach name {wdone_first wdone_last release_first release_last} {
    cellbench::figure ${name}_ns [dict get $write $name]
}
foreach name {rwld_first rwld_last rdone_first rdone_last} {
    cellbench::figure ${name}_ns [dict get $read $name]
}
