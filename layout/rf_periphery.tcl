# Transistors are turned a quarter, so that each gate runs along x from the PMOS under the supply
# track to the NMOS under the VSS track.

namespace eval periphery {
    variable dff sg13g2_dfrbp_1
}

proc periphery::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# corners may be expressions in the caller's variables
proc periphery::rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [snap [uplevel 1 [list expr $value]]]um
    }
    box values {*}$corners
    paint $layer
}

# kit transistor turned a quarter, its channel centred on x y
proc periphery::mos {name model w l nf x y} {
    box values -60um -60um -60um -60um
    magic::gencell sg13g2::$model $name w $w l $l nf $nf m 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 0
    select cell $name
    rotate 90
    lassign [select bbox] x1 y1 x2 y2
    set dx [snap [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [snap [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# source and drain rows of a turned transistor, from the bottom up
proc periphery::rows {w l nf y} {
    # the generator moves the contacts 0.03 further out below 0.30 um, where the diffusion is a dogbone
    set pitch [expr {$l + 2 * ($w < 0.3 ? 0.22 : 0.19)}]
    set rows {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend rows [snap [expr {$y + ($i - $nf / 2.0) * $pitch}]]
    }
    return $rows
}

# half width of the Metal1 over a contact row
proc periphery::pad {w} {
    return [expr {$w < 0.3 ? 0.08 : $w / 2.0 - 0.07}]
}

proc periphery::via1 {x y} {
    rect metal1 {$x - 0.105} {$y - 0.145} {$x + 0.105} {$y + 0.145}
    rect metal2 {$x - 0.10} {$y - 0.145} {$x + 0.10} {$y + 0.145}
    rect via1 {$x - 0.10} {$y - 0.10} {$x + 0.10} {$y + 0.10}
}

# supply row onto its track, the Metal1 grown across a wide row or away from the gate
proc periphery::tap_via {x y shape} {
    switch $shape {
        across {rect metal1 {$x - 0.20} {$y - 0.13} {$x + 0.20} {$y + 0.13}}
        down {rect metal1 {$x - 0.105} {$y - 0.30} {$x + 0.105} {$y + 0.13}}
    }
    via1 $x $y
}

# Via1 on a register pin, Via2 to its left
proc periphery::pin_stack {x_pin x_up y} {
    rect metal2 {$x_up - 0.19} {$y - 0.19} {$x_pin + 0.10} {$y + 0.19}
    via1 $x_pin $y
    rect via2 {$x_up - 0.10} {$y - 0.10} {$x_up + 0.10} {$y + 0.10}
}

# Via2 from a supply track up to its Metal3 rail
proc periphery::supply_via {x y} {
    rect metal2 {$x - 0.10} {$y - 0.19} {$x + 0.10} {$y + 0.19}
    rect via2 {$x - 0.10} {$y - 0.10} {$x + 0.10} {$y + 0.10}
}

proc periphery::via_stack {x y} {
    rect metal2 {$x - 0.19} {$y - 0.19} {$x + 0.19} {$y + 0.19}
    via1 $x $y
    rect via2 {$x - 0.10} {$y - 0.10} {$x + 0.10} {$y + 0.10}
}

# poly contact, Metal1 sized for a Via1
proc periphery::poly_contact {x y} {
    rect poly {$x - 0.15} {$y - 0.15} {$x + 0.15} {$y + 0.15}
    rect pc {$x - 0.08} {$y - 0.08} {$x + 0.08} {$y + 0.08}
    rect metal1 {$x - 0.105} {$y - 0.215} {$x + 0.105} {$y + 0.215}
}

proc periphery::poly_x {x1 x2 y} {
    rect poly $x1 {$y - 0.065} $x2 {$y + 0.065}
}

proc periphery::poly_y {x y1 y2} {
    rect poly {$x - 0.065} $y1 {$x + 0.065} $y2
}

# gate line run out past the NMOS to a contact below it, fed on Metal2 at x
proc periphery::gate_input {x_end x y_gate y_contact} {
    poly_x $x_end [expr {$x + 0.065}] $y_gate
    poly_y $x $y_contact $y_gate
    # a near contact leaves a notch under the gate line, so it is filled
    if {$y_gate - $y_contact < 0.5} {
        rect poly {$x - 0.15} $y_contact $x $y_gate
    }
    poly_contact $x $y_contact
    via1 $x $y_contact
}

proc periphery::tie {type x y} {
    set contact [expr {$type eq "nsd" ? "nsc" : "psc"}]
    rect $type {$x - 0.30} {$y - 0.21} {$x + 0.30} {$y + 0.21}
    rect $contact {$x - 0.08} {$y - 0.08} {$x + 0.08} {$y + 0.08}
    tap_via $x $y across
}

proc periphery::pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# inverter stage with its gate at y, supply row below and output row above; returns the output row
proc periphery::inverter {name wp wn y} {
    variable x_vdd
    variable x_vss
    mos ${name}P sg13_lv_pmos $wp 0.13 1 $x_vdd $y
    mos ${name}N sg13_lv_nmos $wn 0.13 1 $x_vss $y
    lassign [rows $wp 0.13 1 $y] p_supply p_out
    lassign [rows $wn 0.13 1 $y] n_supply n_out
    tap_via $x_vdd $p_supply [expr {$wp < 0.6 ? "down" : "across"}]
    tap_via $x_vss $n_supply [expr {$wn < 0.6 ? "down" : "across"}]
    poly_x [expr {$x_vdd + $wp / 2 + 0.1}] [expr {$x_vss - $wn / 2 - 0.1}] $y
    set out [snap [expr {($p_out + $n_out) / 2.0}]]
    rect metal1 {$x_vdd - [pad $wp]} {$p_out - 0.13} {$x_vss + [pad $wn]} {$n_out + 0.13}
    return $out
}

# two-input NOR centred on y: series PMOS, parallel NMOS with the output on both outer rows.
# Returns the output row and the two gate lines, lower first.
proc periphery::nor {name y} {
    variable x_vdd
    variable x_vss
    mos ${name}P sg13_lv_pmos 0.6 0.13 2 $x_vdd $y
    mos ${name}N sg13_lv_nmos 0.15 0.13 2 $x_vss $y
    lassign [rows 0.6 0.13 2 $y] p_supply p_middle p_out
    lassign [rows 0.15 0.13 2 $y] n_low n_supply n_high
    tap_via $x_vdd $p_supply across
    tap_via $x_vss $n_supply across

    # gates jog between the PMOS and NMOS pitches
    set x_jog [snap [expr {($x_vdd + $x_vss) / 2.0}]]
    set p_end [expr {$x_vdd + 0.4}]
    set x_gate_end [expr {$x_vss - 0.175}]
    set gates {}
    foreach sign {-1 1} {
        set y_p [expr {$y + $sign * ($p_middle - $p_supply) / 2.0}]
        set y_n [expr {$y + $sign * ($n_supply - $n_low) / 2.0}]
        poly_x $p_end [expr {$x_jog + 0.065}] $y_p
        poly_y $x_jog [expr {min($y_p, $y_n) - 0.065}] [expr {max($y_p, $y_n) + 0.065}]
        poly_x [expr {$x_jog - 0.065}] $x_gate_end $y_n
        lappend gates [snap $y_n]
    }

    # output rows joined by a strap
    set x_strap [snap [expr {$x_jog + 0.3}]]
    rect metal1 {$x_vdd - 0.23} {$p_out - 0.13} {$x_vss + 0.08} {$n_high + 0.13}
    rect metal1 {$x_strap - 0.08} {$n_low - 0.13} {$x_vss + 0.08} {$n_low + 0.13}
    rect metal1 {$x_strap - 0.08} {$n_low - 0.13} {$x_strap + 0.08} {$n_high + 0.13}
    return [list [snap [expr {($p_out + $n_high) / 2.0}]] {*}$gates]
}

proc draw_rf_periphery {width wbl vdd rbl vss wblb} {
    namespace eval periphery [list variable x_vdd [lindex $vdd 0] x_vss [lindex $vss 0]]
    return [periphery::draw $width $wbl $vdd $rbl $vss $wblb]
}

proc periphery::draw {width wbl vdd rbl vss wblb} {
    variable dff
    variable x_vdd
    variable x_vss
    lassign $wbl x_wbl
    lassign $rbl x_rbl
    lassign $wblb x_wblb

    # Metal2 slots between the VSS and WBLB tracks
    set slots {}
    set x [expr {$x_vss + [lindex $vss 1] / 2.0 + 0.31}]
    while {$x + 0.31 <= $x_wblb - [lindex $wblb 1] / 2.0 + 1e-6 && [llength $slots] < 4} {
        lappend slots [snap $x]
        set x [expr {$x + 0.41}]
    }
    if {[llength $slots] < 4} {
        error "rf_periphery: four Metal2 slots do not fit between the VSS and WBLB tracks"
    }
    lassign $slots slot1 slot2 slot3 slot4

    # the sense block is placed for the register at x 0.5, which these tracks must allow
    set x_sense_out 1.98
    foreach {ok reason} [list \
        [expr {$x_vdd >= 0.76}] "the supply track is too close to the left edge for the PMOS" \
        [expr {$x_vss - $x_vdd >= 1.5}] "the supply and VSS tracks are too close for both wells" \
        [expr {$x_rbl + 0.41 <= $x_sense_out && $x_sense_out + 0.41 <= $x_vss}] \
            "the RBL or VSS track crosses the sense output at x $x_sense_out" \
        [expr {$x_vss <= 2.66}] "the VSS track is too far right for the sense NMOS" \
        [expr {$width >= 4.56}] "the turned register's N-well would reach the next column's tie"] {
        if {!$ok} {error "rf_periphery: $reason"}
    }

    if {[lsearch -exact [cellname list allcells] $dff] < 0} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
        gds readonly false
    }
    load rf_periphery -silent
    select top cell
    erase *
    select area
    delete
    select clear

    # sleep clamp along the bottom, its upper row on DOUT and its gate on the CLAMP track
    set x_reg_vss 0.5
    set x_reg_vdd [expr {$x_reg_vss + 3.78}]
    set x_clamp 1.65
    set y_clamp 0.555
    set x_clamp_gate 2.2
    mos XCL sg13_lv_nmos 0.15 0.13 1 $x_clamp $y_clamp
    lassign [rows 0.15 0.13 1 $y_clamp] y_clamp_vss y_clamp_out
    rect metal1 {$x_reg_vss - 0.22} {$y_clamp_vss - 0.13} {$x_clamp + 0.08} {$y_clamp_vss + 0.13}
    poly_x [expr {$x_clamp + 0.1}] $x_clamp_gate $y_clamp
    poly_contact $x_clamp_gate $y_clamp
    via_stack $x_clamp_gate $y_clamp

    # output driver, DOUT row above the clamp
    set y_drive [expr {$y_clamp_out + 0.515}]
    set y_reg [expr {$y_drive + 1.195}]
    set x_drive_n [expr {$x_reg_vss + 0.4}]
    set x_drive_p [expr {$x_reg_vdd - 0.73}]
    mos XON sg13_lv_nmos 0.6 0.13 1 $x_drive_n $y_drive
    mos XOP sg13_lv_pmos 1.2 0.13 1 $x_drive_p $y_drive
    lassign [rows 0.6 0.13 1 $y_drive] y_dout y_supply
    rect metal1 {$x_drive_n - [pad 0.6]} {$y_dout - 0.13} {$x_drive_p + [pad 1.2]} {$y_dout + 0.13}
    via1 $slot1 $y_dout
    rect metal2 {$slot1 - 0.10} 0 {$slot1 + 0.10} {$y_dout + 0.25}
    rect metal1 {$x_reg_vss - 0.22} {$y_supply - 0.13} {$x_drive_n + [pad 0.6]} {$y_supply + 0.13}
    rect metal1 {$x_reg_vss - 0.22} {$y_supply - 0.13} {$x_reg_vss + 0.22} {$y_reg + 0.01}
    rect metal1 {$x_reg_vss - 0.22} {$y_clamp_vss - 0.13} {$x_reg_vss - 0.06} {$y_supply}
    rect metal1 {$x_clamp - 0.08} {$y_clamp_out - 0.13} {$x_clamp + 0.08} $y_dout
    rect metal1 {$x_drive_p - [pad 1.2]} {$y_supply - 0.13} {$x_reg_vdd + 0.22} {$y_supply + 0.13}
    rect metal1 {$x_reg_vdd - 0.22} {$y_supply - 0.13} {$x_reg_vdd + 0.22} {$y_reg + 0.01}
    poly_x [expr {$x_drive_n + 0.4}] [expr {$x_drive_p - 0.7}] $y_drive
    set x_qn [expr {$x_reg_vss + 1.25}]
    set y_qn_contact [expr {$y_supply + 0.05}]
    rect poly {$x_qn - 0.15} $y_drive {$x_qn + 0.15} $y_qn_contact
    poly_contact $x_qn $y_qn_contact
    via1 $x_qn $y_qn_contact
    rect nwell {$x_reg_vss + 1.75} {$y_drive - 0.715} {$x_reg_vss + 4.17} $y_reg

    # output register turned a quarter, D at the top and Q_N near the driver
    box values ${x_reg_vss}um ${y_reg}um ${x_reg_vss}um ${y_reg}um
    select cell [getcell $dff 90]
    identify XREG
    select clear
    set y_top_reg [expr {$y_reg + 13.92}]
    set y_qn [expr {$y_reg + 2.39}]
    via1 $x_qn $y_qn
    rect metal2 {$x_qn - 0.10} $y_qn_contact {$x_qn + 0.10} $y_qn
    set y_strobe [expr {$y_reg + 7.20}]
    set y_reset [expr {$y_reg + 11.47}]
    pin_stack [expr {$x_reg_vss + 1.65}] [expr {$x_reg_vss + 1.47}] $y_strobe
    pin_stack [expr {$x_reg_vss + 1.65}] [expr {$x_reg_vss + 1.47}] $y_reset

    # register rails to the tracks
    set y_vss [expr {$y_top_reg + 0.3}]
    set y_vdd [expr {$y_top_reg + 0.8}]
    rect metal1 {$x_reg_vss - 0.22} {$y_top_reg - 0.01} {$x_reg_vss + 0.22} {$y_vss + 0.15}
    rect metal1 {$x_reg_vss - 0.22} {$y_vss - 0.15} {$x_vss + 0.145} {$y_vss + 0.15}
    via1 $x_vss $y_vss
    rect metal1 {$x_vdd - 0.145} {$y_vdd - 0.15} {$x_reg_vdd + 0.22} {$y_vdd + 0.15}
    via1 $x_vdd $y_vdd

    # skewed inverter, SO down to D on Metal2
    set y_sense [expr {$y_top_reg + 1.75}]
    set x_sense_p [expr {$x_reg_vdd - 0.53}]
    mos XSN sg13_lv_nmos 0.15 0.13 1 $x_vss $y_sense
    mos XSP sg13_lv_pmos 0.6 0.13 1 $x_sense_p $y_sense
    lassign [rows 0.15 0.13 1 $y_sense] n_supply n_out
    lassign [rows 0.6 0.13 1 $y_sense] p_supply p_out
    tap_via $x_vss $n_supply down
    rect metal1 $x_sense_p {$p_supply - 0.13} {$x_reg_vdd + 0.22} {$p_supply + 0.13}
    poly_x $x_rbl [expr {$x_vss - 0.19}] $y_sense
    poly_x [expr {$x_vss + 0.21}] [expr {$x_sense_p - 0.45}] $y_sense
    poly_contact $x_rbl $y_sense
    via1 $x_rbl $y_sense
    set y_sense_out [expr {($n_out + $p_out) / 2.0}]
    rect metal1 {$x_sense_out - 0.145} {$p_out - 0.13} {$x_sense_p + [pad 0.6]} {$n_out + 0.13}
    via1 $x_sense_out $y_sense_out
    via1 $x_sense_out [expr {$y_top_reg - 0.43}]
    rect metal2 {$x_sense_out - 0.10} {$y_top_reg - 0.43} {$x_sense_out + 0.10} $y_sense_out

    # half keeper
    set y_keep [expr {$y_sense + 1.235}]
    mos XKP sg13_lv_pmos 0.15 0.50 1 $x_sense_p $y_keep
    lassign [rows 0.15 0.50 1 $y_keep] k_supply k_out
    rect metal1 $x_sense_p {$k_supply - 0.13} {$x_reg_vdd + 0.22} {$k_supply + 0.13}
    rect metal1 {$x_reg_vdd - 0.12} {$y_top_reg - 0.01} {$x_reg_vdd + 0.22} {$k_supply + 0.13}
    set x_keep_gate [expr {$x_sense_p - 0.4}]
    rect poly {$x_keep_gate - 0.15} {$y_keep - 0.25} {$x_keep_gate + 0.15} {$y_keep + 0.05}
    rect pc {$x_keep_gate - 0.08} {$y_keep - 0.18} {$x_keep_gate + 0.08} {$y_keep - 0.02}
    rect poly $x_keep_gate {$y_keep - 0.165} {$x_sense_p - 0.2} {$y_keep - 0.035}
    rect metal1 {$x_keep_gate - 0.08} {$p_out - 0.13} {$x_keep_gate + 0.08} {$y_keep + 0.03}
    rect metal1 {$x_rbl - 0.145} {$k_out - 0.13} {$x_sense_p + 0.08} {$k_out + 0.13}
    via1 $x_rbl $k_out
    set y_sense_top [expr {$k_out + 0.15 + 0.31}]
    rect nwell {$x_sense_p - 0.63} {$y_top_reg - 0.1} {$x_reg_vss + 4.17} $y_sense_top

    # The wells of the sense, the write driver and the precharge sit on rails that fall apart in
    # sleep, so neighbours keep the 1.8 um of NW.b1 between them.
    set well_gap 1.8

    # VDDR rail in the gap, joined to the sense and to the precharge
    set y_vddr [expr {$y_sense_top + $well_gap / 2.0}]
    supply_via $x_vdd $y_vddr
    supply_via $x_wbl $y_vddr
    rect metal2 {$x_vdd - 0.10} {$y_vdd - 0.145} {$x_vdd + 0.10} $y_vddr
    rect metal3 0 {$y_vddr - 0.19} $width {$y_vddr + 0.19}

    # write driver on VDDW, from its inputs up to the bitline drivers
    set y_wd_bottom [expr {$y_sense_top + $well_gap}]
    set y_tie [expr {$y_wd_bottom + 0.5}]
    tie nsd $x_vdd $y_tie
    tie psd $x_vss $y_tie
    set y_vddw $y_tie
    supply_via $x_vdd $y_vddw
    rect metal3 0 {$y_vddw - 0.19} $width {$y_vddw + 0.19}

    set x_gate_end [expr {$x_vss + 0.175}]
    set y [expr {$y_tie + 1.2}]
    set web [inverter XWE 0.3 0.15 $y]
    set y_we [expr {$y - 0.3}]
    gate_input $x_gate_end $slot4 $y $y_we
    via_stack $slot4 $y_we
    rect metal1 $x_vss {$web - 0.145} {$slot1 + 0.145} {$web + 0.145}
    via1 $slot1 $web

    set y [expr {$y + 1.25}]
    set db [inverter XD 0.3 0.15 $y]
    gate_input $x_gate_end $slot2 $y [expr {$y - 0.3}]
    rect metal1 $x_vss {$db - 0.145} {$slot3 + 0.145} {$db + 0.145}
    via1 $slot3 $db

    # the lower gate of each NOR drives the series PMOS next to VDD, as in the schematic
    set y [expr {$y + 1.9}]
    lassign [nor XB $y] pull g1 g2
    gate_input $x_gate_end $slot1 $g1 [expr {$g1 - 0.3}]
    gate_input $x_gate_end $slot2 $g2 [expr {$g1 - 0.78}]
    set y_d [expr {$g1 - 0.78}]
    rect metal1 $x_vss {$pull - 0.145} {$slot4 + 0.145} {$pull + 0.145}
    via1 $slot4 $pull

    set y [expr {$y + 2.4}]
    lassign [nor XA $y] pullb g1 g2
    gate_input $x_gate_end $slot1 $g1 [expr {$g1 - 0.3}]
    gate_input $x_gate_end $slot3 $g2 [expr {$g1 - 0.78}]
    set y_web [expr {$g1 - 0.3}]
    set y_db [expr {$g1 - 0.78}]
    rect metal1 $x_vss {$pullb - 0.145} {$slot3 + 0.145} {$pullb + 0.145}
    via1 $slot3 $pullb

    # bitline drivers
    set x_gate_end [expr {$x_vss + 0.5}]
    set y [expr {$y + 1.75}]

    # VDDR climbs in the WBL track's place and steps over to the D slot below the WBL driver,
    # so that RBL gets no supply beside it on the right
    set x_lane $slot2
    set y_step [expr {$y - 0.3}]
    rect metal2 {$x_wbl - 0.10} $y_vddr {$x_wbl + 0.10} $y_step
    supply_via $x_wbl $y_step
    supply_via $x_lane $y_step
    rect metal3 {$x_wbl - 0.10} {$y_step - 0.15} {$x_lane + 0.10} {$y_step + 0.15}
    set y_wbl [inverter XWBL 0.8 0.8 $y]
    set y_pull [expr {$y - 0.3}]
    gate_input $x_gate_end $slot4 $y $y_pull
    rect metal1 {$x_wbl - 0.145} {$y_wbl - 0.13} $x_vdd {$y_wbl + 0.13}
    via1 $x_wbl $y_wbl

    set y [expr {$y + 1.15}]
    set y_wblb [inverter XWBLB 0.8 0.8 $y]
    set y_pullb [expr {$y - 0.3}]
    gate_input $x_gate_end $slot3 $y $y_pullb
    rect metal1 $x_vss {$y_wblb - 0.13} {$x_wblb + 0.145} {$y_wblb + 0.13}
    via1 $x_wblb $y_wblb

    # Metal2 between stages
    set wires [list $slot2 0 $y_d $slot1 $web $y_web $slot3 $db $y_db \
        $slot4 $pull $y_pull $slot3 $pullb $y_pullb]
    foreach {x y1 y2} $wires {
        rect metal2 {$x - 0.10} $y1 {$x + 0.10} $y2
    }

    set y_tie [expr {$y_wblb + 0.7}]
    tie nsd $x_vdd $y_tie
    tie psd $x_vss $y_tie
    set y_vddw_end [expr {$y_tie + 0.145}]
    rect metal2 {$x_vdd - 0.10} {$y_vddw - 0.145} {$x_vdd + 0.10} $y_vddw_end
    set y_wd_top [expr {$y_tie + 0.5}]
    rect nwell {$x_vdd - 0.71} $y_wd_bottom {($x_vdd + $x_vss) / 2.0} $y_wd_top

    # precharge on VDDR, its well tie on the supply row beside it
    set y_pre [expr {$y_wd_top + $well_gap + 0.8}]
    set x_pre [snap [expr {($slot3 + $slot4) / 2.0}]]
    mos XPRE sg13_lv_pmos 0.6 0.13 1 $x_vdd $y_pre
    lassign [rows 0.6 0.13 1 $y_pre] p_supply p_out
    set x_pre_tie [expr {$x_vdd + 0.85}]
    set y_pre_tie [expr {$p_supply - 0.1}]
    rect nsd {$x_pre_tie - 0.18} {$y_pre_tie - 0.18} {$x_pre_tie + 0.18} {$y_pre_tie + 0.18}
    rect nsc {$x_pre_tie - 0.08} {$y_pre_tie - 0.08} {$x_pre_tie + 0.08} {$y_pre_tie + 0.08}
    rect metal1 {$x_pre_tie - 0.13} {$y_pre_tie - 0.15} {$x_pre_tie + 0.13} {$p_supply}
    rect metal1 {$x_vdd - 0.23} {$p_supply - 0.13} {$x_lane + 0.105} {$p_supply + 0.13}
    via1 $x_vdd $p_supply
    via1 $x_lane $p_supply
    rect metal2 {$x_lane - 0.10} $y_step {$x_lane + 0.10} {$p_supply + 0.145}
    rect metal1 {$x_vdd - 0.23} {$p_out - 0.13} {$x_rbl + 0.145} {$p_out + 0.13}
    via1 $x_rbl $p_out
    poly_x [expr {$x_vdd + 0.4}] [expr {$x_pre + 0.065}] $y_pre
    poly_contact $x_pre $y_pre
    via_stack $x_pre $y_pre

    set height [snap [expr {$p_out + 0.15 + 0.31 + 0.2}]]

    # VDDR over the supply track's place to the top, which keeps WBL and RBL apart; it stops
    # short of the cells' VDD track
    rect metal2 {$x_vdd - 0.10} {$y_vddw_end + 0.25} {$x_vdd + 0.10} {$height - 0.25}
    rect nwell {$x_vdd - 0.71} {$y_pre - 0.8} {$x_pre_tie + 0.45} {$height - 0.1}

    # tracks up to the top edge
    foreach track [list $wbl $rbl $vss $wblb] bottom [list $y_wbl $y_sense $y_vss $y_wblb] {
        lassign $track x w
        rect metal2 {$x - $w / 2.0} {$bottom - 0.145} {$x + $w / 2.0} $height
    }

    # shared controls
    foreach y [list $y_clamp $y_strobe $y_reset $y_we $y_pre] {
        rect metal3 0 {$y - 0.15} $width {$y + 0.15}
    }

    # ports
    set ports [list D metal2 $slot2 0 WE metal3 0 $y_we PRE_N metal3 0 $y_pre STROBE metal3 0 $y_strobe \
        RST_N metal3 0 $y_reset CLAMP metal3 0 $y_clamp VDDR metal3 0 $y_vddr VDDW metal3 0 $y_vddw \
        DOUT metal2 $slot1 0]
    foreach {name layer x y} $ports {
        if {$layer eq "metal2"} {
            pin $name metal2 [expr {$x - 0.10}] $y [expr {$x + 0.10}] [expr {$y + 0.2}]
        } else {
            pin $name metal3 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        }
    }
    foreach name {WBL WBLB RBL VSS} track [list $wbl $wblb $rbl $vss] {
        lassign $track x w
        pin $name metal2 [expr {$x - $w / 2.0}] [expr {$height - 0.2}] [expr {$x + $w / 2.0}] $height
    }
    return $height
}
