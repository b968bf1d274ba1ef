* wake from the sleep operating point with every switched rail at 0 V, as after a long sleep
.include $ROOT/benches/wake.inc
.ic v(vddl)=0 v(xcore.vddr)=0 v(xcore.vddw)=0

.options method=trap klu
.control
set wr_vecnames
set wr_singlescale
save rclk sleep clamp rst_int_n vddl xcore.vddr xcore.vddw rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 xcore.wwl0 xcore.wwl1 xcore.wwl2 xcore.wwl3 xcore.wwl4 xcore.wwl5 xcore.wwl6 xcore.wwl7 xcore.wwl8 xcore.wwl9 xcore.wwl10 xcore.wwl11 xcore.wwl12 xcore.wwl13 xcore.wwl14 xcore.wwl15 xcore.rwl0 xcore.rwl1 xcore.rwl2 xcore.rwl3 xcore.rwl4 xcore.rwl5 xcore.rwl6 xcore.rwl7 xcore.rwl8 xcore.rwl9 xcore.rwl10 xcore.rwl11 xcore.rwl12 xcore.rwl13 xcore.rwl14 xcore.rwl15 xcore.wwld rwld
tran 20p 75n 0 100p
wrdata waves.txt rclk sleep clamp rst_int_n vddl xcore.vddr xcore.vddw rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 xcore.wwl0 xcore.wwl1 xcore.wwl2 xcore.wwl3 xcore.wwl4 xcore.wwl5 xcore.wwl6 xcore.wwl7 xcore.wwl8 xcore.wwl9 xcore.wwl10 xcore.wwl11 xcore.wwl12 xcore.wwl13 xcore.wwl14 xcore.wwl15 xcore.rwl0 xcore.rwl1 xcore.rwl2 xcore.rwl3 xcore.rwl4 xcore.rwl5 xcore.rwl6 xcore.rwl7 xcore.rwl8 xcore.rwl9 xcore.rwl10 xcore.rwl11 xcore.rwl12 xcore.rwl13 xcore.rwl14 xcore.rwl15 xcore.wwld rwld
.endc
.end
