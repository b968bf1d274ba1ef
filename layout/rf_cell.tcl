proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# kit device with its channel centred on x y
proc device {name model x y w l args} {
    # drawn away from the others first, so that only its own gate is measured
    box values -50um -50um -50um -50um
    magic::gencell sg13g2::$model $name w $w l $l nf 1 m 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args
    set gate [expr {[string match *pmos $model] ? "pfet" : "nfet"}]
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area $gate
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    select cell $name
    set dx [expr {round(($x - ($gx1 + $gx2) / 2.0) * 1000)}]
    set dy [expr {round(($y - ($gy1 + $gy2) / 2.0) * 1000)}]
    if {$dx > 0} {move e [expr {$dx / 1000.0}]um} elseif {$dx < 0} {move w [expr {-$dx / 1000.0}]um}
    if {$dy > 0} {move n [expr {$dy / 1000.0}]um} elseif {$dy < 0} {move s [expr {-$dy / 1000.0}]um}
    select clear
}

# Metal1 pad with one Via1 (drawn 0.20, cut 0.19) centred on x y, its end caps along x
proc via1_at {x y {up 0} {down 0}} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105 - $down}] [expr {$x + 0.145}] [expr {$y + 0.105 + $up}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Metal1 pad with one Via1 and its end caps along y, for a via beside its contact
proc via1_tall {x y} {
    rect metal1 [expr {$x - 0.11}] [expr {$y - 0.145}] [expr {$x + 0.11}] [expr {$y + 0.27}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Via1 and Via2 stacked on a Metal2 pad large enough for its minimum area, shifted along x on request
proc via12_at {x y {shift 0}} {
    rect metal2 [expr {$x + $shift - 0.20}] [expr {$y - 0.18}] [expr {$x + $shift + 0.20}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# VSS along the bottom edge and VDD along the top; pitch, tracks and wordlines come from rf_column.tcl
proc draw_rf_cell {} {
    global column_width row_height track_wbl track_vdd track_rbl track_vss track_wblb rwl_y wwl_y
    set w $column_width
    set h $row_height

    load rf_cell -silent
    select top cell
    erase *

    # device rows, placed from the RBL track; the NMOS gates sit 0.03 um inside the PMOS
    # gates, because shared source contacts of the two halves fall at different pitches
    set yn 0.93
    set yp 2.01
    set x0 [expr {([lindex $track_rbl 0] - 1.30)}]
    set pa [expr {$x0 + 2.105}]
    set ga [expr {$pa + 0.03}]
    set gb [expr {$ga + 0.51}]
    set pb [expr {$gb + 0.03}]
    set axis [expr {($ga + $gb) / 2.0}]

    # latch, the right half mirrors the left about the axis, sources shared on the axis
    device pdl sg13_lv_nmos $ga $yn 0.30 0.13 topc 1 botc 0
    device pdr sg13_lv_nmos $gb $yn 0.30 0.13 topc 0 botc 0
    device pul sg13_lv_pmos $pa $yp 0.15 0.13 topc 0 botc 0
    device pur sg13_lv_pmos $pb $yp 0.15 0.13 topc 0 botc 1

    # write pass gates beside the N-well, source and drain on the row of the PMOS
    set xpgl [expr {$pa - 1.525}]
    set xpgr [expr {$pb + 1.525}]
    device pgl sg13_lv_nmos $xpgl $yp 0.15 0.20 topc 0 botc 0
    device pgr sg13_lv_nmos $xpgr $yp 0.15 0.20 topc 0 botc 0

    # read stack on the Q side, RD and RS sharing their middle diffusion
    set xrd [expr {$x0 + 0.535}]
    set xrs [expr {$xrd + 0.51}]
    device rd sg13_lv_nmos $xrd $yn 0.30 0.13 topc 0 botc 0
    device rs sg13_lv_nmos $xrs $yn 0.30 0.13 topc 0 botc 1

    # supply rails and ties on the axis
    rect metal1 0 0 $w 0.26
    rect metal1 0 [expr {$h - 0.26}] $w $h
    rect psd [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] 0.32
    rect psc [expr {$axis - 0.08}] 0.09 [expr {$axis + 0.08}] 0.25
    rect nwell [expr {$pa - 0.745}] [expr {$yp - 0.46}] [expr {$pb + 0.745}] $h
    rect nsd [expr {$axis - 0.15}] [expr {$h - 0.32}] [expr {$axis + 0.15}] $h
    rect nsc [expr {$axis - 0.08}] [expr {$h - 0.25}] [expr {$axis + 0.08}] [expr {$h - 0.09}]

    # sources to the rails
    rect metal1 [expr {$xrd - 0.385}] 0 [expr {$xrd - 0.125}] $yn
    rect metal1 [expr {$axis - 0.13}] 0 [expr {$axis + 0.13}] $yn
    rect metal1 [expr {$axis - 0.13}] $yp [expr {$axis + 0.13}] $h

    # Q: drains, pass gate, RD gate and the gate of the right inverter
    rect metal1 [expr {$ga - 0.47}] [expr {$yn - 0.08}] [expr {$ga - 0.31}] [expr {$yp + 0.08}]
    rect metal1 [expr {$xpgl + 0.19}] [expr {$yp - 0.08}] [expr {$ga - 0.31}] [expr {$yp + 0.08}]
    rect metal1 [expr {$x0 + 0.12}] [expr {$yp - 0.45}] [expr {$pb + 0.13}] [expr {$yp - 0.29}]

    # RD gate contact set to the left, which leaves room for the Metal1 of the shared node
    rect poly [expr {$x0 + 0.10}] [expr {$yn + 0.22}] [expr {$xrd + 0.065}] [expr {$yn + 0.52}]
    rect pc [expr {$x0 + 0.17}] [expr {$yn + 0.29}] [expr {$x0 + 0.33}] [expr {$yn + 0.45}]
    rect metal1 [expr {$x0 + 0.12}] [expr {$yn + 0.29}] [expr {$x0 + 0.38}] [expr {$yp - 0.29}]
    rect metal1 [expr {$xrd + 0.125}] [expr {$yn - 0.08}] [expr {$xrs - 0.075}] [expr {$yn + 0.45}]

    # QB: drains, pass gate and the gate of the left inverter
    set xqb [expr {$gb + 0.34}]
    rect metal1 $xqb [expr {$yn - 0.08}] [expr {$xqb + 0.16}] [expr {$yp + 0.08}]
    rect metal1 $xqb [expr {$yp - 0.08}] [expr {$xpgr - 0.19}] [expr {$yp + 0.08}]
    rect metal1 [expr {$ga - 0.13}] [expr {$yn + 0.29}] [expr {$xqb + 0.16}] [expr {$yn + 0.45}]

    # latch gates joined from NMOS to PMOS, the jog kept off both diffusions
    set y1 [expr {$yn + 0.22}]
    set y2 [expr {$yp - 0.22}]
    rect poly [expr {$pa - 0.065}] $y1 [expr {$ga + 0.065}] $y2
    rect poly [expr {$gb - 0.065}] $y1 [expr {$pb + 0.065}] $y2

    # write wordline: poly from PGL to PGR above the PMOS, one stack up to Metal3
    set ywl [expr {$wwl_y + 0.025}]
    rect poly [expr {$xpgl - 0.10}] $yp [expr {$xpgl + 0.10}] [expr {$ywl + 0.08}]
    rect poly [expr {$xpgr - 0.10}] $yp [expr {$xpgr + 0.10}] [expr {$ywl + 0.08}]
    rect poly [expr {$xpgl - 0.10}] [expr {$ywl - 0.08}] [expr {$xpgr + 0.10}] [expr {$ywl + 0.08}]
    set xwwl [expr {$pb + 0.78}]
    rect poly [expr {$xwwl - 0.15}] [expr {$ywl - 0.15}] [expr {$xwwl + 0.15}] [expr {$ywl + 0.15}]
    rect pc [expr {$xwwl - 0.08}] [expr {$ywl - 0.08}] [expr {$xwwl + 0.08}] [expr {$ywl + 0.08}]
    rect metal1 [expr {$xwwl - 0.145}] [expr {$yp + 0.26}] [expr {$xwwl + 0.145}] [expr {$ywl + 0.08}]
    via12_at $xwwl [expr {$ywl - 0.025}]

    # read wordline: RS gate under the stack, along to a stack between RBL and VSS, its
    # Metal2 pad pushed left towards RBL to keep clear of the VSS track
    set yrwl $rwl_y
    set xrwl [expr {$x0 + 1.90}]
    rect metal1 [expr {$xrs - 0.13}] [expr {$yrwl - 0.08}] $xrwl [expr {$yrwl + 0.08}]
    via1_at $xrwl $yrwl
    via12_at $xrwl $yrwl -0.09

    # bitlines down to their contacts
    set xwbl [lindex $track_wbl 0]
    set xwblb [lindex $track_wblb 0]
    via1_tall $xwbl [expr {$yp + 0.05}]
    via1_tall $xwblb [expr {$yp + 0.05}]
    rect metal1 $xwbl [expr {$yp - 0.08}] [expr {$xpgl - 0.19}] [expr {$yp + 0.08}]
    rect metal1 [expr {$xpgr + 0.19}] [expr {$yp - 0.08}] $xwblb [expr {$yp + 0.08}]
    via1_at [lindex $track_rbl 0] $yn 0.105

    # Metal2 tracks and Metal3 wordlines through the cell
    foreach track [list $track_wbl $track_vdd $track_rbl $track_vss $track_wblb] {
        lassign $track x width
        rect metal2 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] $h
    }
    rect metal3 0 [expr {$rwl_y - 0.10}] $w [expr {$rwl_y + 0.10}]
    rect metal3 0 [expr {$wwl_y - 0.10}] $w [expr {$wwl_y + 0.10}]
}
