# Block runs of the model benches of rosmid and rosmid32, each a short transistor deck on the
# drawn column at the run's corner. Sourced by benches/model.tcl and benches/model32.tcl after they
# set root, header, netlist and cells.

# Every deck of rosmid's model bench integrates by the trapezoidal rule: its figures stay within
# 0.3% of gear and of its own runs at a fifth of the step, in 28% less CPU (step study). A deck
# may give its own options line, which the step study has judged for it.
proc deck {name title body measures {options ".options method=trap reltol=1e-4 klu"}} {
    global header netlist cells
    set lines [list "* $title" ".include \"$header\"" ".include \"$netlist\"" \
        [modelbench::column_nodes $body $cells] \
        $options ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale"]
    lappend lines [modelbench::column_nodes $measures $cells] ".endc" ".end"
    # Latch nodes left floating at the operating point are resolved by gmin stepping. ngspice
    # lists the initial transient solution, a node name and its voltage a line, and node names
    # such as bist_fail must not read as errors.
    return [cellbench::ngspice [cellbench::write $name.sp [join $lines \n]\n] \
        {{^Warning: singular matrix:} {^[A-Za-z0-9_.#\[\]]+\s+-?[0-9.]+(e[-+]?[0-9]+)?$}}]
}

proc include {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# read block: controller clock to rpulse, decoder, replica to STROBE, register and driver
proc read_block {} {
    global root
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
    return [modelbench::figures $log {rcontrol decode bitline output margin restore rdone_first rdone_last rwld_first rwld_last}]
}

# write block: controller clock to wpulse, delay line taps, cell flip
proc write_block {} {
    global root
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
    return [modelbench::figures $log {wcontrol write release flip wdone_first wdone_last release_first release_last}]
}

# Select block of rosmid32: each bank's return at the bank to RDATA through the output select
# register, its delay cell, buffer and multiplexer (T_SELECT), and a bank output to RDATA through
# the multiplexer (T_OUTMUX). Each is the larger of its two edges.
proc select_block {} {
    global root
    set body [join [list ".include \"[file join $root build ctrl rf_ctrl32.sp]\"" \
        ".include \"[file join $root build ctrl rf_outmux.sp]\"" \
        [include [file join $root benches select_block.inc]]] \n]
    set log [deck select_block "select block of rosmid32" $body {
save vdd rclk rdone0 rdone1 sel selb dout0_0 dout1_0 rdata0 rdata1 rdata2
tran 10p 6.3n 0 10p
let half = v(vdd)[0] / 2
meas tran t_return1 when v(rdone1)=$&half rise=1
meas tran t_return0 when v(rdone0)=$&half rise=1
meas tran t_rise1 when v(rdata1)=$&half rise=1
meas tran t_fall1 when v(rdata2)=$&half fall=1
meas tran t_fall0 when v(rdata1)=$&half fall=1
meas tran t_rise0 when v(rdata2)=$&half rise=1
meas tran t_data1 when v(dout1_0)=$&half fall=1
meas tran t_out1 when v(rdata0)=$&half fall=1
meas tran t_data0 when v(dout0_0)=$&half rise=1
meas tran t_out0 when v(rdata0)=$&half rise=2
let select1_rise = 1e9 * (t_rise1 - t_return1)
let select1_fall = 1e9 * (t_fall1 - t_return1)
let select0_fall = 1e9 * (t_fall0 - t_return0)
let select0_rise = 1e9 * (t_rise0 - t_return0)
let outmux1 = 1e9 * (t_out1 - t_data1)
let outmux0 = 1e9 * (t_out0 - t_data0)
echo "select1_rise = $&select1_rise"
echo "select1_fall = $&select1_fall"
echo "select0_fall = $&select0_fall"
echo "select0_rise = $&select0_rise"
echo "outmux1 = $&outmux1"
echo "outmux0 = $&outmux0"
}]
    set figures [modelbench::figures $log {select1_rise select1_fall select0_fall select0_rise outmux1 outmux0}]
    set select {}
    foreach name {select1_rise select1_fall select0_fall select0_rise} {
        lappend select [dict get $figures $name]
    }
    dict set figures select [tcl::mathfunc::max {*}$select]
    dict set figures outmux [expr {max([dict get $figures outmux1], [dict get $figures outmux0])}]
    return $figures
}

# Parameters of rosmid_model from the block runs, the read path's energies and the corner; the
# 32-word model takes these and its own.
proc model_parameters {read write energy supply critical} {
    return [dict create \
        T_WCONTROL [dict get $write wcontrol] T_RCONTROL [dict get $read rcontrol] \
        T_DECODE [dict get $read decode] T_BITLINE [dict get $read bitline] \
        T_OUTPUT [dict get $read output] T_PRECHARGE [dict get $read restore] \
        T_WRITE [dict get $write write] T_RELEASE [dict get $write release] \
        STROBE_MARGIN [dict get $read margin] \
        E_READ [dict get $energy read_pj] E_WRITE [dict get $energy write_pj] \
        V_REFERENCE $supply V_CRITICAL $critical]
}

# Compiles and runs the testbench TOP with the model SOURCES in Icarus in the run folder, where
# the bench has written parameters.svh and stimulus.svh, and returns the waveforms that it wrote.
# The testbench includes benches/model_waves.svh.
proc run_model {top sources} {
    global root work
    set here [pwd]
    cd $work
    set status [catch {
        exec iverilog -g2012 -I $work -I [file join $root benches] -o $top.vvp {*}$sources 2>@1
        exec vvp -n $top.vvp > $top.log 2>@1
    } message]
    cd $here
    if {$status} {
        error "Icarus failed on the model: $message"
    }
    # the model run must have reached its end
    modelbench::figures [include [file join $work $top.log]] energy_pj
    return [wave::read [file join $work model_waves.txt]]
}
