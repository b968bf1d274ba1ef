set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cellbench.tcl]
source [file join $root tcl readout.tcl]
source [file join $root tcl modelbench.tcl]

set supply [cellbench::setting VDD]
set header [cellbench::setting HEADER]
set netlist [cellbench::setting NETLIST]
set work [cellbench::setting DIR]

# Every deck integrates by the trapezoidal rule: its figures stay within 0.3% of gear and of its
# own runs at a fifth of the step, in 28% less CPU (step study).
proc deck {name title body measures} {
    global header netlist cells
    set lines [list "* $title" ".include \"$header\"" ".include \"$netlist\"" \
        [modelbench::column_nodes $body $cells] \
        ".options method=trap reltol=1e-4 klu" ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale"]
    lappend lines [modelbench::column_nodes $measures $cells] ".endc" ".end"
    # latch nodes left floating at the operating point are resolved by gmin stepping
    return [cellbench::ngspice [cellbench::write $name.sp [join $lines \n]\n] {{^Warning: singular matrix:}}]
}

proc include {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set cells [include $netlist]

# critical supply of this corner's cell, from its own butterfly
set critical [lindex [butterfly::worse [cellbench::critical_supplies [cellbench::cell]]] 1]

# read block: controller clock to rpulse, decoder, replica to STROBE, register and driver
set log [deck read_block "read block of row 15" [include [file join $root benches read_block.inc]] {
save vdd rclk rpulse rwl15 rwld strobe rdone pre_n dout_one xone.xsns.so
tran 10p 7n 0 10p
let half = v(vdd)[0] / 2
meas tran t_clock when v(rclk)=$&half rise=1
meas tran t_rpulse when v(rpulse)=$&half rise=1
meas tran t_wordline when v(rwl15)=$&half rise=1
meas tran t_one when v(xone.xsns.so)=$&half rise=1
meas tran t_strobe when v(strobe)=$&half rise=1
meas tran t_output when v(dout_one)=$&half rise=1
meas tran t_precharge when v(pre_n)=$&half fall=1
meas tran t_restored when v(rdone)=$&half fall=1
meas tran t_dummy when v(rwld)=$&half rise=1
meas tran t_dummy_end when v(rwld)=$&half fall=1
let rcontrol = 1e9 * (t_rpulse - t_clock)
let decode = 1e9 * (t_wordline - t_rpulse)
let bitline = 1e9 * (t_strobe - t_wordline)
let output = 1e9 * (t_output - t_strobe)
let margin = 1e9 * (t_strobe - t_one)
let restore = 1e9 * (t_restored - t_precharge)
echo "rcontrol = $&rcontrol"
echo "decode = $&decode"
echo "bitline = $&bitline"
echo "output = $&output"
echo "margin = $&margin"
echo "restore = $&restore"
let rdone_first = 1e9 * (t_strobe - t_clock)
let rdone_last = 1e9 * (t_restored - t_clock)
let rwld_first = 1e9 * (t_dummy - t_clock)
let rwld_last = 1e9 * (t_dummy_end - t_clock)
echo "rdone_first = $&rdone_first"
echo "rdone_last = $&rdone_last"
echo "rwld_first = $&rwld_first"
echo "rwld_last = $&rwld_last"
}]
set read [modelbench::figures $log {rcontrol decode bitline output margin restore rdone_first rdone_last rwld_first rwld_last}]

# write block: controller clock to wpulse, delay line taps, cell flip
set log [deck write_block "write block of row 15" [include [file join $root benches write_block.inc]] {
save vdd wclk wpulse wdone release wwl15 xone.xc15.q
tran 10p 7n 0 10p
let half = v(vdd)[0] / 2
meas tran t_clock when v(wclk)=$&half rise=1
meas tran t_wpulse when v(wpulse)=$&half rise=1
meas tran t_done when v(wdone)=$&half rise=1
meas tran t_flip when v(xone.xc15.q)=$&half rise=1
meas tran t_ended when v(wpulse)=$&half fall=1
meas tran t_released when v(release)=$&half fall=1
meas tran t_release_start when v(release)=$&half rise=1
meas tran t_done_end when v(wdone)=$&half fall=1
let wcontrol = 1e9 * (t_wpulse - t_clock)
let write = 1e9 * (t_done - t_wpulse)
let release = 1e9 * (t_released - t_ended)
let flip = 1e9 * (t_flip - t_wpulse)
echo "wcontrol = $&wcontrol"
echo "write = $&write"
echo "release = $&release"
echo "flip = $&flip"
let wdone_first = 1e9 * (t_done - t_clock)
let wdone_last = 1e9 * (t_done_end - t_clock)
let release_first = 1e9 * (t_release_start - t_clock)
let release_last = 1e9 * (t_released - t_clock)
echo "wdone_first = $&wdone_first"
echo "wdone_last = $&wdone_last"
echo "release_first = $&release_first"
echo "release_last = $&release_last"
}]
set write [modelbench::figures $log {wcontrol write release flip wdone_first wdone_last release_first release_last}]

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
    ".include \"[file join $root build stim model.sp]\"" "vdd vdd 0 {vdd}" "vdrv vdrv 0 {vdd}"] \n]
set log [deck read_path "whole read path, controller to RDATA" $body [format {
save vdd rclk %s vdd#branch
tran 20p %.4fn 0 100p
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
set parameters [dict create \
    T_WCONTROL [dict get $write wcontrol] T_RCONTROL [dict get $read rcontrol] \
    T_DECODE [dict get $read decode] T_BITLINE [dict get $read bitline] \
    T_OUTPUT [dict get $read output] T_PRECHARGE [dict get $read restore] \
    T_WRITE [dict get $write write] T_RELEASE [dict get $write release] \
    STROBE_MARGIN [dict get $read margin] \
    E_READ [dict get $energy read_pj] E_WRITE [dict get $energy write_pj] \
    V_REFERENCE $supply V_CRITICAL $critical]
cellbench::write parameters.svh [modelbench::parameters $parameters]
cellbench::write stimulus.svh [modelbench::stimulus $vectors $supply]
set sources [list [file join $root benches model_read.sv] [file join $root model rosmid_model.sv] \
    [file join $root model rf_core_model.sv] [file join $root rtl rf_ctrl.sv]]
set here [pwd]
cd $work
set status [catch {
    exec iverilog -g2012 -I $work -o model_read.vvp {*}$sources 2>@1
    exec vvp -n model_read.vvp > model_read.log 2>@1
} message]
cd $here
if {$status} {
    error "Icarus failed on the model: $message"
}
# the model run must have reached its end
modelbench::figures [include [file join $work model_read.log]] energy_pj
set model_waves [wave::read [file join $work model_waves.txt]]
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
