* write-to-read coupling: three abutted columns and the replica, a write beside every read

* read wordline rises at ta and tb, the write starts offset ns later
* The read wordline is held for a fixed 2 ns, past the latest STROBE (about 1.4 ns at ss, -20 C),
* where the controller would end it on RDONE. WE is held 1.8 ns at every corner.
.param ta=9n tb=15.5n tw={offset*1n} rwidth=2n

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* rows 15 and 14 written with 010 across the three columns, rows 0 and 1 with 101
* Row 15 is then read while row 14 is written with 101, and row 0 while row 1 is written with 010.
* Times are those of the sources, ahead of the kit cells.
v_rst_n src_rst_n 0 PWL(0 0 1.0n 0 1.05n {vdd})
v_d0 src_d0 0 PWL(0 0 3.95n 0 4.0n {vdd} 12.7n {vdd} 12.75n 0)
v_d1 src_d1 0 PWL(0 {vdd} 3.95n {vdd} 4.0n 0 12.7n 0 12.75n {vdd})
v_d2 src_d2 0 PWL(0 0 3.95n 0 4.0n {vdd} 12.7n {vdd} 12.75n 0)
v_we src_we 0 PWL(0 0 1.95n 0 2.0n {vdd} 3.75n {vdd} 3.8n 0 4.45n 0 4.5n {vdd} 6.25n {vdd} 6.3n 0
+ {ta+tw-0.05n} 0 {ta+tw} {vdd} {ta+tw+1.75n} {vdd} {ta+tw+1.8n} 0
+ {tb+tw-0.05n} 0 {tb+tw} {vdd} {tb+tw+1.75n} {vdd} {tb+tw+1.8n} 0)
v_wwl15 src_wwl15 0 PWL(0 0 2.15n 0 2.2n {vdd} 3.35n {vdd} 3.4n 0)
v_wwl14 src_wwl14 0 PWL(0 0 2.15n 0 2.2n {vdd} 3.35n {vdd} 3.4n 0
+ {ta+tw+0.15n} 0 {ta+tw+0.2n} {vdd} {ta+tw+1.35n} {vdd} {ta+tw+1.4n} 0)
v_wwl0 src_wwl0 0 PWL(0 0 4.65n 0 4.7n {vdd} 5.85n {vdd} 5.9n 0)
v_wwl1 src_wwl1 0 PWL(0 0 4.65n 0 4.7n {vdd} 5.85n {vdd} 5.9n 0
+ {tb+tw+0.15n} 0 {tb+tw+0.2n} {vdd} {tb+tw+1.35n} {vdd} {tb+tw+1.4n} 0)
v_pre_n src_pre_n 0 PWL(0 0 {ta-0.25n} 0 {ta-0.2n} {vdd} {ta+rwidth+0.25n} {vdd} {ta+rwidth+0.3n} 0
+ {tb-0.25n} 0 {tb-0.2n} {vdd} {tb+rwidth+0.25n} {vdd} {tb+rwidth+0.3n} 0)
v_rwl15 src_rwl15 0 PWL(0 0 {ta-0.05n} 0 {ta} {vdd} {ta+rwidth-0.05n} {vdd} {ta+rwidth} 0)
v_rwl0 src_rwl0 0 PWL(0 0 {tb-0.05n} 0 {tb} {vdd} {tb+rwidth-0.05n} {vdd} {tb+rwidth} 0)
v_off src_off 0 0

* kit cells give every input a real edge and source impedance
xdrv_rst_n rst_n src_rst_n vdrv 0 sg13g2_buf_2
xdrv_d0 d0 src_d0 vdrv 0 sg13g2_buf_2
xdrv_d1 d1 src_d1 vdrv 0 sg13g2_buf_2
xdrv_d2 d2 src_d2 vdrv 0 sg13g2_buf_2
xdrv_we we src_we vdrv 0 sg13g2_buf_8
xdrv_pre_n pre_n src_pre_n vdrv 0 sg13g2_buf_8
xdrv_wwl15 wwl15 src_wwl15 vdrv 0 sg13g2_buf_4
xdrv_wwl14 wwl14 src_wwl14 vdrv 0 sg13g2_buf_4
xdrv_wwl0 wwl0 src_wwl0 vdrv 0 sg13g2_buf_4
xdrv_wwl1 wwl1 src_wwl1 vdrv 0 sg13g2_buf_4
xdrv_rwl15 rwl15 src_rwl15 vdrv 0 sg13g2_buf_4
xdrv_rwl0 rwl0 src_rwl0 vdrv 0 sg13g2_buf_4
xdrv_off off src_off vdrv 0 sg13g2_buf_2

* one bank's headers and decoupling, gates held on as with SLEEP low
xhr0 vdd vddr off off rf_header
xhr1 vdd vddr off off rf_header
xhr2 vdd vddr off off rf_header
xhw0 vdd vddw off off rf_header
xhw1 vdd vddw off off rf_header
xcr vddr 0 vddr vddr sg13_lv_pmos w=120u l=10u ng=12
xcw vddw 0 vddw vddw sg13_lv_pmos w=80u l=10u ng=8

* three abutted columns, the middle one judged, idle wordlines held low by one driver, clamp off
* Their wires come from the extraction of the three together, so no rf_column_wire is placed here
* and a run with --schematic reads them without wire load.
xdut wwl0 wwl1 off off off off off off off off off off off off wwl14 wwl15
+ rwl0 off off off off off off off off off off off off off off rwl15
+ d0 d1 d2 we pre_n strobe rst_n 0 dout0 dout1 dout2 wbl0 wbl1 wbl2 wblb0 wblb1 wblb2 rbl0 rbl1 rbl2
+ vdd vddr vddw 0 rf_column_triple

* outputs loaded with a kit cell input and 20 fF
xload0 dout_load0 dout0 vdrv 0 sg13g2_inv_1
xcload0 dout0 0 cparasitic c=20f
xload1 dout_load1 dout1 vdrv 0 sg13g2_inv_1
xcload1 dout1 0 cparasitic c=20f
xload2 dout_load2 dout2 vdrv 0 sg13g2_inv_1
xcload2 dout2 0 cparasitic c=20f

* replica on the same read wordlines, its STROBE clocks the columns
xrep rwl0 off off off off off off off off off off off off off off rwl15 pre_n rdone strobe vddr 0 rf_replica
xrdone rdone_load rdone vdd 0 sg13g2_inv_1

* the other 13 columns on the driven rows, PRE_N, WE and STROBE
* Each select and pass gate has its channel held at VSS, the heaviest a cell can load a row.
xrsload0_0 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_1 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_2 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_3 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_4 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_5 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_6 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_7 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_8 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_9 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_10 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_11 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload0_12 0 rwl0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_0 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_1 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_2 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_3 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_4 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_5 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_6 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_7 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_8 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_9 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_10 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_11 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xrsload15_12 0 rwl15 0 0 sg13_lv_nmos w=0.30u l=0.13u
xpglload0_0 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_0 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_1 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_1 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_2 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_2 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_3 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_3 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_4 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_4 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_5 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_5 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_6 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_6 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_7 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_7 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_8 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_8 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_9 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_9 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_10 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_10 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_11 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_11 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload0_12 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload0_12 0 wwl0 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_0 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_0 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_1 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_1 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_2 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_2 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_3 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_3 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_4 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_4 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_5 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_5 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_6 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_6 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_7 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_7 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_8 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_8 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_9 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_9 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_10 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_10 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_11 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_11 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload1_12 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload1_12 0 wwl1 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_0 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_0 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_1 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_1 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_2 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_2 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_3 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_3 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_4 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_4 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_5 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_5 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_6 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_6 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_7 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_7 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_8 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_8 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_9 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_9 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_10 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_10 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_11 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_11 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload14_12 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload14_12 0 wwl14 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_0 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_0 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_1 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_1 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_2 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_2 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_3 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_3 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_4 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_4 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_5 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_5 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_6 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_6 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_7 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_7 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_8 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_8 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_9 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_9 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_10 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_10 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_11 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_11 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpglload15_12 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpgrload15_12 0 wwl15 0 0 sg13_lv_nmos w=0.15u l=0.20u
xpreload0 vdd pre_n vdd 0 rf_precharge
xpreload1 vdd pre_n vdd 0 rf_precharge
xpreload2 vdd pre_n vdd 0 rf_precharge
xpreload3 vdd pre_n vdd 0 rf_precharge
xpreload4 vdd pre_n vdd 0 rf_precharge
xpreload5 vdd pre_n vdd 0 rf_precharge
xpreload6 vdd pre_n vdd 0 rf_precharge
xpreload7 vdd pre_n vdd 0 rf_precharge
xpreload8 vdd pre_n vdd 0 rf_precharge
xpreload9 vdd pre_n vdd 0 rf_precharge
xpreload10 vdd pre_n vdd 0 rf_precharge
xpreload11 vdd pre_n vdd 0 rf_precharge
xpreload12 vdd pre_n vdd 0 rf_precharge
* the write driver's input inverter on WE
xwepload0 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload0 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload1 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload1 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload2 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload2 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload3 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload3 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload4 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload4 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload5 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload5 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload6 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload6 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload7 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload7 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload8 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload8 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload9 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload9 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload10 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload10 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload11 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload11 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
xwepload12 vdd we vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenload12 0 we 0 0 sg13_lv_nmos w=0.15u l=0.13u
* A register clock input is an inverter of inv_1 size driving a second one.
xclkload0 clkneg0 strobe vdd 0 sg13g2_inv_1
xclkpos0 clkpos0 clkneg0 vdd 0 sg13g2_inv_1
xclkload1 clkneg1 strobe vdd 0 sg13g2_inv_1
xclkpos1 clkpos1 clkneg1 vdd 0 sg13g2_inv_1
xclkload2 clkneg2 strobe vdd 0 sg13g2_inv_1
xclkpos2 clkpos2 clkneg2 vdd 0 sg13g2_inv_1
xclkload3 clkneg3 strobe vdd 0 sg13g2_inv_1
xclkpos3 clkpos3 clkneg3 vdd 0 sg13g2_inv_1
xclkload4 clkneg4 strobe vdd 0 sg13g2_inv_1
xclkpos4 clkpos4 clkneg4 vdd 0 sg13g2_inv_1
xclkload5 clkneg5 strobe vdd 0 sg13g2_inv_1
xclkpos5 clkpos5 clkneg5 vdd 0 sg13g2_inv_1
xclkload6 clkneg6 strobe vdd 0 sg13g2_inv_1
xclkpos6 clkpos6 clkneg6 vdd 0 sg13g2_inv_1
xclkload7 clkneg7 strobe vdd 0 sg13g2_inv_1
xclkpos7 clkpos7 clkneg7 vdd 0 sg13g2_inv_1
xclkload8 clkneg8 strobe vdd 0 sg13g2_inv_1
xclkpos8 clkpos8 clkneg8 vdd 0 sg13g2_inv_1
xclkload9 clkneg9 strobe vdd 0 sg13g2_inv_1
xclkpos9 clkpos9 clkneg9 vdd 0 sg13g2_inv_1
xclkload10 clkneg10 strobe vdd 0 sg13g2_inv_1
xclkpos10 clkpos10 clkneg10 vdd 0 sg13g2_inv_1
xclkload11 clkneg11 strobe vdd 0 sg13g2_inv_1
xclkpos11 clkpos11 clkneg11 vdd 0 sg13g2_inv_1
xclkload12 clkneg12 strobe vdd 0 sg13g2_inv_1
xclkpos12 clkpos12 clkneg12 vdd 0 sg13g2_inv_1

* wires of the other 13 columns at 1 fF each
xcrwl0 rwl0 0 cparasitic c=13f
xcrwl15 rwl15 0 cparasitic c=13f
xcwwl0 wwl0 0 cparasitic c=13f
xcwwl1 wwl1 0 cparasitic c=13f
xcwwl14 wwl14 0 cparasitic c=13f
xcwwl15 wwl15 0 cparasitic c=13f
xcpre pre_n 0 cparasitic c=13f
xcwe we 0 cparasitic c=13f
xcstrobe strobe 0 cparasitic c=13f

* trapezoidal integration at a 25 ps maximum step: the margin within 0.4% of its run at a fifth of
* the step at ss and sf, where gear at 50 ps differed by 3.1% at sf (step study)
.options method=trap
.control
save vdd strobe dout1 xdut.x1.xsns.so
tran 20p 19n 0 25p
let supply = v(vdd)[0]
let half = supply / 2
let ta = 9n
let tb = 15.5n
let read1_at = ta + 5n
let read0_at = tb + 3.4n
meas tran read1 find v(dout1) at=$&read1_at
meas tran read0 find v(dout1) at=$&read0_at
let passed = (read1 gt 0.9*supply) + (read0 lt 0.1*supply)
echo "reads_passed = $&passed"

let from1 = ta - 0.2n
let from0 = tb - 0.2n
meas tran strobe1 when v(strobe)=$&half rise=1 from=$&from1
meas tran strobe0 when v(strobe)=$&half rise=1 from=$&from0
meas tran so1 when v(xdut.x1.xsns.so)=$&half rise=1 from=$&from1
meas tran so0_peak max v(xdut.x1.xsns.so) from=$&from0 to=$&strobe0
let one_margin_ns = 1e9 * (strobe1 - so1)
let zero_so_mv = 1e3 * so0_peak
echo "one_margin_ns = $&one_margin_ns"
echo "zero_so_mv = $&zero_so_mv"
.endc
.end
