* rosmid32 critical row and column, words 0, 15, 16 and 31, both banks with load columns
.include $ROOT/spice/rf_column.sp
.include $ROOT/benches/critical_row32.inc
.include $ROOT/build/stim/column32.sp
.include $ROOT/benches/awake32.inc

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* trapezoidal integration at a 40 ps maximum step: within 1% of its run at a fifth of the step
* and of gear at 25 ps, in 30% less CPU (step study)
.options method=trap klu
.control
set wr_vecnames
set wr_singlescale
save rclk wclk xdut.sel xdut.xbanks.wdone0 xdut.xbanks.wdone1 xdut.rdone0 xdut.xbanks.rdone1 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 xdut.xbanks.seld xdut.xbanks.selb xdut.xbanks.dout0_0 xdut.xbanks.dout0_1 xdut.xbanks.dout0_2 xdut.xbanks.dout0_3 xdut.xbanks.dout0_4 xdut.xbanks.dout0_5 xdut.xbanks.dout0_6 xdut.xbanks.dout0_7 xdut.xbanks.dout0_8 xdut.xbanks.dout0_9 xdut.xbanks.dout0_10 xdut.xbanks.dout0_11 xdut.xbanks.dout0_12 xdut.xbanks.dout0_13 xdut.xbanks.dout0_14 xdut.xbanks.dout0_15 xdut.xbanks.dout1_0 xdut.xbanks.dout1_1 xdut.xbanks.dout1_2 xdut.xbanks.dout1_3 xdut.xbanks.dout1_4 xdut.xbanks.dout1_5 xdut.xbanks.dout1_6 xdut.xbanks.dout1_7 xdut.xbanks.dout1_8 xdut.xbanks.dout1_9 xdut.xbanks.dout1_10 xdut.xbanks.dout1_11 xdut.xbanks.dout1_12 xdut.xbanks.dout1_13 xdut.xbanks.dout1_14 xdut.xbanks.dout1_15 xdut.vddl xdut.xbanks.vddo xdut.xbanks.xbank0.vddr xdut.xbanks.xbank0.vddw xdut.xbanks.xbank1.vddr xdut.xbanks.xbank1.vddw
tran 20p 59n 0 40p uic
wrdata waves.txt rclk wclk xdut.sel xdut.xbanks.wdone0 xdut.xbanks.wdone1 xdut.rdone0 xdut.xbanks.rdone1 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 xdut.xbanks.seld xdut.xbanks.selb xdut.xbanks.dout0_0 xdut.xbanks.dout0_1 xdut.xbanks.dout0_2 xdut.xbanks.dout0_3 xdut.xbanks.dout0_4 xdut.xbanks.dout0_5 xdut.xbanks.dout0_6 xdut.xbanks.dout0_7 xdut.xbanks.dout0_8 xdut.xbanks.dout0_9 xdut.xbanks.dout0_10 xdut.xbanks.dout0_11 xdut.xbanks.dout0_12 xdut.xbanks.dout0_13 xdut.xbanks.dout0_14 xdut.xbanks.dout0_15 xdut.xbanks.dout1_0 xdut.xbanks.dout1_1 xdut.xbanks.dout1_2 xdut.xbanks.dout1_3 xdut.xbanks.dout1_4 xdut.xbanks.dout1_5 xdut.xbanks.dout1_6 xdut.xbanks.dout1_7 xdut.xbanks.dout1_8 xdut.xbanks.dout1_9 xdut.xbanks.dout1_10 xdut.xbanks.dout1_11 xdut.xbanks.dout1_12 xdut.xbanks.dout1_13 xdut.xbanks.dout1_14 xdut.xbanks.dout1_15 xdut.vddl xdut.xbanks.vddo xdut.xbanks.xbank0.vddr xdut.xbanks.xbank0.vddw xdut.xbanks.xbank1.vddr xdut.xbanks.xbank1.vddw
.endc
.end
