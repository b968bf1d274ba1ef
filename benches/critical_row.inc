* controller, reduced core and output loads of the critical-row-and-column benches
.include ../spice/rf_column_wire.sp
.include ../spice/rf_column_load.sp
.include ../build/spice/rf_core_reduced.sp
.include ../build/ctrl/rf_ctrl.sp

* sequencer, the logic's rail, controller and the reduced core, as in rosmid
xwrst rst_n 0 cparasitic c=5f
xsleep sleep rst_n clamp rst_int_n on_weak_n on_strong_n vdd 0 rf_sleep
xhl0 vdd vddl on_weak_n on_strong_n rf_header
xhl1 vdd vddl on_weak_n on_strong_n rf_header
xhl2 vdd vddl on_weak_n on_strong_n rf_header
xhl3 vdd vddl on_weak_n on_strong_n rf_header
xcl vddl 0 vddl vddl sg13_lv_pmos w=200u l=10u ng=20
xctrl wclk wen waddr3 waddr2 waddr1 waddr0 wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 rclk ren raddr3 raddr2 raddr1 raddr0 rst_int_n wdone release rdone rwld wa3 wa2 wa1 wa0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 wpulse we ra3 ra2 ra1 ra0 rpulse pre_n vddl 0 rf_ctrl
xcore wa3 wa2 wa1 wa0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 wpulse we ra3 ra2 ra1 ra0 rpulse pre_n rst_int_n wdone release rdone rwld rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 clamp on_weak_n on_strong_n vdd 0 rf_core_reduced

* outputs loaded with a kit cell input and 20 fF
xload0 rdata_load0 rdata0 vdrv 0 sg13g2_inv_1
xcload0 rdata0 0 cparasitic c=20f
xload1 rdata_load1 rdata1 vdrv 0 sg13g2_inv_1
xcload1 rdata1 0 cparasitic c=20f
xload2 rdata_load2 rdata2 vdrv 0 sg13g2_inv_1
xcload2 rdata2 0 cparasitic c=20f
xload3 rdata_load3 rdata3 vdrv 0 sg13g2_inv_1
xcload3 rdata3 0 cparasitic c=20f
xload4 rdata_load4 rdata4 vdrv 0 sg13g2_inv_1
xcload4 rdata4 0 cparasitic c=20f
xload5 rdata_load5 rdata5 vdrv 0 sg13g2_inv_1
xcload5 rdata5 0 cparasitic c=20f
xload6 rdata_load6 rdata6 vdrv 0 sg13g2_inv_1
xcload6 rdata6 0 cparasitic c=20f
xload7 rdata_load7 rdata7 vdrv 0 sg13g2_inv_1
xcload7 rdata7 0 cparasitic c=20f
xload8 rdata_load8 rdata8 vdrv 0 sg13g2_inv_1
xcload8 rdata8 0 cparasitic c=20f
xload9 rdata_load9 rdata9 vdrv 0 sg13g2_inv_1
xcload9 rdata9 0 cparasitic c=20f
xload10 rdata_load10 rdata10 vdrv 0 sg13g2_inv_1
xcload10 rdata10 0 cparasitic c=20f
xload11 rdata_load11 rdata11 vdrv 0 sg13g2_inv_1
xcload11 rdata11 0 cparasitic c=20f
xload12 rdata_load12 rdata12 vdrv 0 sg13g2_inv_1
xcload12 rdata12 0 cparasitic c=20f
xload13 rdata_load13 rdata13 vdrv 0 sg13g2_inv_1
xcload13 rdata13 0 cparasitic c=20f
xload14 rdata_load14 rdata14 vdrv 0 sg13g2_inv_1
xcload14 rdata14 0 cparasitic c=20f
xload15 rdata_load15 rdata15 vdrv 0 sg13g2_inv_1
xcload15 rdata15 0 cparasitic c=20f
