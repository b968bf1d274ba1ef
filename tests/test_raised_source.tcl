source [file join [file dirname [info script]] .. scripts raised_source.tcl]

namespace eval raised_test {
    variable folder [file join [pwd] build tests raised_source]
    variable product [raised::slurp [file join [file dirname [info script]] .. spice rf_cell.sp]]
    file mkdir $folder
}

# cell with a source pin: pull-downs and read stack move, bodies and pass gates stay
set patched [raised::source_cell $raised_test::product]
set path [raised::spit [file join $raised_test::folder rf_cell.sp] $patched]
set cell [rfcell::read_subckt $path rf_cell]
check "source pin ahead of the substrate" {[lrange [dict get $cell ports] end-2 end] eq {vdd vssc vss}}
set moved {}
set bodies 0
foreach device [dict get $cell devices] {
    if {[dict get $device source] eq "vssc"} {
        lappend moved [dict get $device name]
    }
    if {[dict get $device type] eq "nmos" && [dict get $device bulk] eq "vss"} {
        incr bodies
    }
}
check "pull-downs and read stack on the source pin" {[lsort $moved] eq {xpdl xpdr xrd}}
check "every NMOS body on the substrate" {$bodies == 6}
check "pass gate unchanged" {[string match "*XPGL WBL WWL Q VSS sg13_lv_nmos*" $patched]}
check_error "no rf_cell" {raised::source_cell ".subckt other A VSS\n.ends other"} "*no complete rf_cell*"
check_error "no NMOS on VSS" {raised::source_cell ".subckt rf_cell A VDD VSS\nXP A A VDD VDD sg13_lv_pmos w=1u l=1u\n.ends rf_cell"} "*no NMOS*"

# the rail threaded through a column and its cells
set column ".subckt rf_column A VDD VSS\nXC0 A VDD VSS rf_cell\nXP A VSS rf_precharge\n.ends rf_column"
check "column threaded" {[raised::thread $column rf_column rf_cell] eq ".subckt rf_column A VDD VSSC VSS\nXC0 A VDD VSSC VSS rf_cell\nXP A VSS rf_precharge\n.ends rf_column"}
check_error "subcircuit missing" {raised::thread $column rf_column_load rf_cell} "*no subcircuit rf_column_load*"
check_error "instance without VSS" {raised::thread ".subckt rf_column A VSS\nXC0 A VSS VDD rf_cell\n.ends" rf_column rf_cell} "*no VSS*"
check_error "no instance" {raised::thread $column rf_column rf_sense} "*no instance*"

# offset view: the source pin is the rail that the roles are found on, the substrate is vsub
set view [raised::offset_view $cell]
check "view ports" {[lrange [dict get $view ports] end-2 end] eq {vdd vss vsub}}
check "roles found in the view" {[dict get [rfcell::find_roles $view] pd_q] eq "xpdl"}
check "pull-down body on the substrate" {[dict get [rfcell::device $view xpdl] bulk] eq "vsub"}
check_error "product cell has no source pin" {raised::offset_view [rfcell::read_subckt [file join $root spice rf_cell.sp] rf_cell]} "*no source pin*"

# butterfly wiring: source pin at the level, substrate and write bitlines at 0 V
check "instance wiring" {[cellbench::instance $view xq1 [raised::wiring] {q qb in in} rf_cell_q1] eq "xq1 0 0 0 vdd 0 vdd src 0 q qb in in rf_cell_q1"}

# estimate in uA: 512 cells of saving, two banks of footer and clamp
check "estimate" {abs([raised::estimate 1.1265 1.85 0.81 4.66] - 0.60334) < 1e-5}
check "a larger raised current gives a larger estimate" {[raised::estimate 1.1265 1.85 1.0 4.66] > [raised::estimate 1.1265 1.85 0.81 4.66]}
check "footer and clamp add, two banks" {abs([raised::estimate 1.0 1.0 1.0 5.0] - 1.01) < 1e-9}
check_error "garbled estimate" {raised::estimate 1.1265 x 0.81 4.66} "*not a number*"

# measures from an ngspice log and figures from signoff's line
set log "rail_read            =  2.213591e-02 at=  1.100000e-09\nread_zero = 1.58e-10 targ=  1.18e-09 trig=  1.02e-09\nNote: done"
check "measure with at" {[raised::measure [raised::measures $log] rail_read] == 2.213591e-02}
check "measure with trig" {[raised::measure [raised::measures $log] read_zero] == 1.58e-10}
check_error "missing measure" {raised::measure [raised::measures $log] rail_write} "*no measure rail_write*"
set output "raised_leak ff: cell_zero_na=1.8488, rail_v=0.23664\nraised_awake ff temp=-20.0: rail_read_mv=22.1\nNot a sign-off."
check "figures of one bench" {[raised::figures $output raised_leak] eq {cell_zero_na 1.8488 rail_v 0.23664}}
check "figures with a sweep value" {[raised::figures $output raised_awake] eq {rail_read_mv 22.1}}
check "no figures of another bench" {[raised::figures $output raised_sag] eq {}}

# preset from the sag's start to 1 ns before the deep sag, levels read 0.5 ns before its end
set profile {0 1.2 28 1.2 48 0.9 68 0.9 88 1.2 98 1.2 128 0.303 228 0.303 258 1.2}
check "preset window, free" {[lindex [raised::preset $profile 0.137 0] 1] eq "vpreset_on preset_on 0 PWL(0 0 28.0000n 0 28.1000n 1 97.0000n 1 97.1000n 0)"}
check "preset level" {[lindex [raised::preset $profile 0.137 0] 0] eq "vpreset preset 0 dc 0.137"}
check "floor read time" {[lindex [raised::floor_probes $profile] 1] eq "meas tran floor_vssc find v(vssc) at=227.5000n"}
check "preset window, held to the end of the floor" {[lindex [raised::preset $profile 0.066 1] 1] eq "vpreset_on preset_on 0 PWL(0 0 28.0000n 0 28.1000n 1 228.0000n 1 228.1000n 0)"}
check_error "preset mode" {raised::preset $profile 0.066 yes} "*held must be*"
check "rail before the deep sag" {[lindex [raised::floor_probes $profile] end-1] eq "meas tran ramp_vssc find v(vssc) at=97.5000n"}
check "rail lowest on the floor" {[lindex [raised::floor_probes $profile] end] eq "meas tran floor_low_vssc min v(vssc) from=128.0000n to=228.0000n"}
check "held as signoff passes it" {[lindex [raised::preset $profile 0.066 1.0] 1] eq [lindex [raised::preset $profile 0.066 1] 1]}
check_error "held out of range" {raised::preset $profile 0.066 2} "*held must be*"
