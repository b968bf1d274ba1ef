* select block of rosmid32: the returns of both banks into rf_ctrl32's output select register,
* its delay cell and buffer, and rf_outmux into the RDATA loads, with the wires of rf_banks

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* pins through kit buffers: RADDR[4] is 1 at the first RCLK edge (0.8 ns) and 0 at the second
* (3.3 ns); REN stays high
v_rst_n src_rst_n 0 PWL(0 0 0.25n 0 0.3n {vdd})
v_rclk src_rclk 0 PWL(0 0 0.75n 0 0.8n {vdd} 2.0n {vdd} 2.05n 0 3.25n 0 3.3n {vdd} 4.5n {vdd} 4.55n 0)
v_raddr4 src_raddr4 0 PWL(0 {vdd} 2.45n {vdd} 2.5n 0)
xdrv_rst_n rst_n src_rst_n vdrv 0 sg13g2_buf_2
xdrv_rclk rclk src_rclk vdrv 0 sg13g2_buf_4
xdrv_raddr4 raddr4 src_raddr4 vdrv 0 sg13g2_buf_2
xhigh high vdd 0 sg13g2_tiehi
xlow low vdd 0 sg13g2_tielo

* Bank returns as the replicas drive them: bank 1's at 1.5 ns, after the first edge's read, and bank
* 0's at 4.0 ns, after the second's, each 0.4 ns wide. A kit buffer stands for the replica's output stage.
v_rdone1 src_rdone1 0 PWL(0 0 1.45n 0 1.5n {vdd} 1.85n {vdd} 1.9n 0)
v_rdone0 src_rdone0 0 PWL(0 0 3.95n 0 4.0n {vdd} 4.35n {vdd} 4.4n 0)
xdrv_rdone1 rdone1 src_rdone1 vdd 0 sg13g2_buf_2
xdrv_rdone0 rdone0 src_rdone0 vdd 0 sg13g2_buf_2

* bank 1's return repeated at its edge and carried over bank 0, as in rf_banks
xrrdone1 rdone1_c rdone1 vdd 0 sg13g2_buf_2
xwrdone1 rdone1_c 0 cparasitic c=18f

* rf_ctrl32 as synthesised, write port, self-test ports and WE0, WE1 held low; RADDR[3:0] low
xctrl low low low low low low low low low low low low low low low low low low low low low low low rclk high raddr4 low low low low rst_n low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low rdone0 rdone1_c wa3 wa2 wa1 wa0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 wsel0 wsel1 ra3 ra2 ra1 ra0 rsel0 rsel1 sel vdd 0 rf_ctrl32

* output select as in rf_banks
xdsel seld sel vdd 0 sg13g2_dlygate4sd1_1
xbsel selb seld vdd 0 sg13g2_buf_8
xwsel selb 0 cparasitic c=17f

* Bank outputs. Bit 0 of each bank is driven and moves once while its bank is selected: bank 1's
* falls at 2.8 ns, bank 0's rises at 5.3 ns. The other bits hold opposite levels in the two banks,
* so every one of them turns when the select moves.
v_dout1_0 src_dout1_0 0 PWL(0 {vdd} 2.75n {vdd} 2.8n 0)
v_dout0_0 src_dout0_0 0 PWL(0 0 5.25n 0 5.3n {vdd})
xdrv_dout1_0 dout1_0 src_dout1_0 vdd 0 sg13g2_buf_2
xdrv_dout0_0 dout0_0 src_dout0_0 vdd 0 sg13g2_buf_2
xmux selb low high low high low high low high low high low high low high low dout0_0 high low high low high low high low high low high low high low high dout1_0 rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 vdd 0 rf_outmux

* wires from the banks to the multiplexer, as in rf_banks
xwdout0_0 dout0_0 0 cparasitic c=4f
xwdout1_0 dout1_0 0 cparasitic c=22f

* outputs loaded with a kit cell input and 20 fF, as in the macro benches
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
