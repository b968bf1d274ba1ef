* critical row and column, words 0 and 15, with load columns
.include $ROOT/spice/rf_column.sp
.include $ROOT/benches/critical_row.inc
.include $ROOT/build/stim/column.sp
.include $ROOT/benches/awake.inc

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* trapezoidal integration at a 40 ps maximum step: within 0.6% of its run at a fifth of the step
* and of gear at 25 ps, in 24% less CPU (step study)
.options method=trap klu
.control
set wr_vecnames
set wr_singlescale
save rclk rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 xcore.wwl0 xcore.wwl15 xcore.wbl0 xcore.wblb0 xcore.wbl15 xcore.wblb15 xcore.vddr xcore.vddw vddl
tran 20p 66n 0 40p uic
wrdata waves.txt rclk rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 xcore.wwl0 xcore.wwl15 xcore.wbl0 xcore.wblb0 xcore.wbl15 xcore.wblb15 xcore.vddr xcore.vddw vddl
.endc
.end
