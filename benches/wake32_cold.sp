* rosmid32 wake from the sleep operating point with every switched rail at 0 V, as after a long sleep
.include $ROOT/spice/rf_column.sp
.include $ROOT/benches/critical_row32.inc
.include $ROOT/build/stim/wake32.sp
.ic v(xdut.vddl)=0 v(xdut.xbanks.vddo)=0 v(xdut.xbanks.xbank0.vddr)=0 v(xdut.xbanks.xbank0.vddw)=0
+ v(xdut.xbanks.xbank1.vddr)=0 v(xdut.xbanks.xbank1.vddw)=0

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

.options method=trap klu
.control
set wr_vecnames
set wr_singlescale
save rclk sleep xdut.clamp xdut.rst_int_n xdut.vddl xdut.xbanks.vddo xdut.xbanks.xbank0.vddr xdut.xbanks.xbank0.vddw xdut.xbanks.xbank1.vddr xdut.xbanks.xbank1.vddw rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 xdut.xbanks.xbank0.wwl0 xdut.xbanks.xbank0.wwl1 xdut.xbanks.xbank0.wwl2 xdut.xbanks.xbank0.wwl3 xdut.xbanks.xbank0.wwl4 xdut.xbanks.xbank0.wwl5 xdut.xbanks.xbank0.wwl6 xdut.xbanks.xbank0.wwl7 xdut.xbanks.xbank0.wwl8 xdut.xbanks.xbank0.wwl9 xdut.xbanks.xbank0.wwl10 xdut.xbanks.xbank0.wwl11 xdut.xbanks.xbank0.wwl12 xdut.xbanks.xbank0.wwl13 xdut.xbanks.xbank0.wwl14 xdut.xbanks.xbank0.wwl15 xdut.xbanks.xbank0.rwl0 xdut.xbanks.xbank0.rwl1 xdut.xbanks.xbank0.rwl2 xdut.xbanks.xbank0.rwl3 xdut.xbanks.xbank0.rwl4 xdut.xbanks.xbank0.rwl5 xdut.xbanks.xbank0.rwl6 xdut.xbanks.xbank0.rwl7 xdut.xbanks.xbank0.rwl8 xdut.xbanks.xbank0.rwl9 xdut.xbanks.xbank0.rwl10 xdut.xbanks.xbank0.rwl11 xdut.xbanks.xbank0.rwl12 xdut.xbanks.xbank0.rwl13 xdut.xbanks.xbank0.rwl14 xdut.xbanks.xbank0.rwl15 xdut.xbanks.xbank0.wwld xdut.xbanks.rwld0 xdut.xbanks.xbank1.wwl0 xdut.xbanks.xbank1.wwl1 xdut.xbanks.xbank1.wwl2 xdut.xbanks.xbank1.wwl3 xdut.xbanks.xbank1.wwl4 xdut.xbanks.xbank1.wwl5 xdut.xbanks.xbank1.wwl6 xdut.xbanks.xbank1.wwl7 xdut.xbanks.xbank1.wwl8 xdut.xbanks.xbank1.wwl9 xdut.xbanks.xbank1.wwl10 xdut.xbanks.xbank1.wwl11 xdut.xbanks.xbank1.wwl12 xdut.xbanks.xbank1.wwl13 xdut.xbanks.xbank1.wwl14 xdut.xbanks.xbank1.wwl15 xdut.xbanks.xbank1.rwl0 xdut.xbanks.xbank1.rwl1 xdut.xbanks.xbank1.rwl2 xdut.xbanks.xbank1.rwl3 xdut.xbanks.xbank1.rwl4 xdut.xbanks.xbank1.rwl5 xdut.xbanks.xbank1.rwl6 xdut.xbanks.xbank1.rwl7 xdut.xbanks.xbank1.rwl8 xdut.xbanks.xbank1.rwl9 xdut.xbanks.xbank1.rwl10 xdut.xbanks.xbank1.rwl11 xdut.xbanks.xbank1.rwl12 xdut.xbanks.xbank1.rwl13 xdut.xbanks.xbank1.rwl14 xdut.xbanks.xbank1.rwl15 xdut.xbanks.xbank1.wwld xdut.xbanks.rwld1
tran 20p 75n 0 100p
wrdata waves.txt rclk sleep xdut.clamp xdut.rst_int_n xdut.vddl xdut.xbanks.vddo xdut.xbanks.xbank0.vddr xdut.xbanks.xbank0.vddw xdut.xbanks.xbank1.vddr xdut.xbanks.xbank1.vddw rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 xdut.xbanks.xbank0.wwl0 xdut.xbanks.xbank0.wwl1 xdut.xbanks.xbank0.wwl2 xdut.xbanks.xbank0.wwl3 xdut.xbanks.xbank0.wwl4 xdut.xbanks.xbank0.wwl5 xdut.xbanks.xbank0.wwl6 xdut.xbanks.xbank0.wwl7 xdut.xbanks.xbank0.wwl8 xdut.xbanks.xbank0.wwl9 xdut.xbanks.xbank0.wwl10 xdut.xbanks.xbank0.wwl11 xdut.xbanks.xbank0.wwl12 xdut.xbanks.xbank0.wwl13 xdut.xbanks.xbank0.wwl14 xdut.xbanks.xbank0.wwl15 xdut.xbanks.xbank0.rwl0 xdut.xbanks.xbank0.rwl1 xdut.xbanks.xbank0.rwl2 xdut.xbanks.xbank0.rwl3 xdut.xbanks.xbank0.rwl4 xdut.xbanks.xbank0.rwl5 xdut.xbanks.xbank0.rwl6 xdut.xbanks.xbank0.rwl7 xdut.xbanks.xbank0.rwl8 xdut.xbanks.xbank0.rwl9 xdut.xbanks.xbank0.rwl10 xdut.xbanks.xbank0.rwl11 xdut.xbanks.xbank0.rwl12 xdut.xbanks.xbank0.rwl13 xdut.xbanks.xbank0.rwl14 xdut.xbanks.xbank0.rwl15 xdut.xbanks.xbank0.wwld xdut.xbanks.rwld0 xdut.xbanks.xbank1.wwl0 xdut.xbanks.xbank1.wwl1 xdut.xbanks.xbank1.wwl2 xdut.xbanks.xbank1.wwl3 xdut.xbanks.xbank1.wwl4 xdut.xbanks.xbank1.wwl5 xdut.xbanks.xbank1.wwl6 xdut.xbanks.xbank1.wwl7 xdut.xbanks.xbank1.wwl8 xdut.xbanks.xbank1.wwl9 xdut.xbanks.xbank1.wwl10 xdut.xbanks.xbank1.wwl11 xdut.xbanks.xbank1.wwl12 xdut.xbanks.xbank1.wwl13 xdut.xbanks.xbank1.wwl14 xdut.xbanks.xbank1.wwl15 xdut.xbanks.xbank1.rwl0 xdut.xbanks.xbank1.rwl1 xdut.xbanks.xbank1.rwl2 xdut.xbanks.xbank1.rwl3 xdut.xbanks.xbank1.rwl4 xdut.xbanks.xbank1.rwl5 xdut.xbanks.xbank1.rwl6 xdut.xbanks.xbank1.rwl7 xdut.xbanks.xbank1.rwl8 xdut.xbanks.xbank1.rwl9 xdut.xbanks.xbank1.rwl10 xdut.xbanks.xbank1.rwl11 xdut.xbanks.xbank1.rwl12 xdut.xbanks.xbank1.rwl13 xdut.xbanks.xbank1.rwl14 xdut.xbanks.xbank1.rwl15 xdut.xbanks.xbank1.wwld xdut.xbanks.rwld1
.endc
.end
