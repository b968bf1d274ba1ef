# Model bench of rosmid32: the block runs of rosmid's model bench and the select block give the
# parameters of rosmid32_model at the run's corner, and its access time on a read of bank 1 is set
# against one transistor deck of the read path on the critical-row-and-column netlist: a read of
# bank 0, a read of bank 1 after it (through the output select) and a read within bank 1.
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
set select [select_block]

# the two reads of bank 1: cycle 2 changes bank after the read of bank 0 in cycle 1, cycle 3 stays
set vectors [vectors::read [file join $root tests cases model32.vec]]
set bank1_reads {change 2 within 3}
dict for {name index} $bank1_reads {
    set cycle [lindex [dict get $vectors cycles] $index]
    set previous [lindex [dict get $vectors cycles] [expr {$index - 1}]]
    if {![dict get $cycle ren] || [dict get $cycle raddr] >> 4 != 1 || ![dict get $previous ren]
            || ([dict get $previous raddr] >> 4 == 1) != ($name eq "within")} {
        error "tests/cases/model32.vec no longer reads bank 1 as the bench times it ($name read, cycle $index)"
    }
}

# whole read path on transistors, with the drawn column in both banks and the supply charge of a
# write alone (cycle 0) and a read alone (cycle 3), under the column bench's options: the same
# netlist, trapezoidal integration at a 40 ps maximum step (step study)
set outputs {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend outputs rdata$bit
}
set edges {}
for {set index 0} {$index <= 4} {incr index} {
    lappend edges [vectors::edge $vectors $index]
}
lassign $edges edge0 edge1 edge2 edge3 edge4
set body [join [list ".include \"[file join $root benches critical_row32.inc]\"" \
    ".include \"[file join $root benches awake32.inc]\"" \
    ".include \"[file join $root build stim model32.sp]\"" "vdd vdd 0 {vdd}" "vdrv vdrv 0 {vdd}"] \n]
set log [deck read_path "whole read path of rosmid32, controller to RDATA" $body [format {
save vdd rclk %s vdd#branch
tran 20p %.4fn 0 40p uic
wrdata read_path_waves.txt rclk %s
meas tran q_write integ vdd#branch from=%.4fn to=%.4fn
meas tran q_read integ vdd#branch from=%.4fn to=%.4fn
let write_pj = -1e12 * v(vdd)[0] * q_write
let read_pj = -1e12 * v(vdd)[0] * q_read
echo "write_pj = $&write_pj"
echo "read_pj = $&read_pj"
} [join $outputs] [expr {$edge4 + 0.5}] [join $outputs] $edge0 $edge1 $edge3 $edge4] ".options method=trap klu"]
set energy [modelbench::figures $log {write_pj read_pj}]
set waves [wave::read [file join $work read_path_waves.txt]]
set reads 0
foreach cycle [dict get $vectors cycles] {
    incr reads [dict get $cycle ren]
}
# Words that the transistors read right, each once. With one wrong, the access time means
# nothing, so the bench prints this figure alone and model_agreement fails as not measured.
set passed [readout::words_passed $vectors $waves $supply 1]
cellbench::figure words_passed $passed
if {$passed != $reads} {
    puts stderr "the transistors read $passed of $reads words right, each once, so their access time means nothing"
    exit 0
}

# model on the same cycles
set parameters [dict merge [model_parameters $read $write $energy $supply $critical] \
    [dict create T_SELECT [dict get $select select] T_OUTMUX [dict get $select outmux]]]
cellbench::write parameters.svh [modelbench::parameters $parameters $modelbench::names32]
cellbench::write stimulus.svh [modelbench::stimulus $vectors $supply]
set sources [list [file join $root benches model_read32.sv] [file join $root model rosmid32_model.sv] \
    [file join $root model rf_core_model.sv] [file join $root model rf_sleep_model.sv]]
foreach block {rf_ctrl32 rf_pulse rf_outmux rf_bist} {
    lappend sources [file join $root rtl $block.sv]
}
set model_waves [run_model model_read32 $sources]
set passed [readout::words_passed $vectors $model_waves $supply 1]
if {$passed != $reads} {
    error "the model read $passed of $reads words right, each once (strobe margin [dict get $read margin] ns)"
}

# each read of bank 1 timed alone on both; the row takes the larger error
set errors {}
dict for {name index} $bank1_reads {
    set alone [modelbench::only_read $vectors $index]
    set model [readout::access_ns $alone $model_waves $supply]
    set transistor [readout::access_ns $alone $waves $supply]
    lappend errors [modelbench::error_pct $model $transistor]
    cellbench::figure ${name}_model_ns $model
    cellbench::figure ${name}_transistor_ns $transistor
    cellbench::figure ${name}_error_pct [lindex $errors end]
}
cellbench::figure access_error_pct [tcl::mathfunc::max {*}$errors]
cellbench::figure select_ns [dict get $select select]
cellbench::figure outmux_ns [dict get $select outmux]
cellbench::figure strobe_margin_ns [dict get $read margin]
cellbench::figure read_pj [dict get $energy read_pj]
cellbench::figure write_pj [dict get $energy write_pj]
cellbench::figure critical_v $critical
