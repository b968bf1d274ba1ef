* controller, self-test tied off, both reduced banks and output loads of the rosmid32
* critical-row-and-column benches (column bench and the read path of the model bench)
.include ../spice/rf_column_wire.sp
.include ../spice/rf_column_load.sp
.include ../build/spice/rf_core_reduced.sp
.include ../build/spice/rosmid32_reduced.sp
.include ../spice/rf_bist_idle.sp
.include ../build/ctrl/rf_ctrl32.sp
.include ../build/ctrl/rf_pulse.sp
.include ../build/ctrl/rf_outmux.sp

* macro with both banks reduced
xdut wclk wen waddr4 waddr3 waddr2 waddr1 waddr0 wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 rclk ren raddr4 raddr3 raddr2 raddr1 raddr0 rst_n sleep bist_en rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 bist_done bist_fail vdd 0 rosmid32_reduced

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
