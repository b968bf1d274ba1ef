* SLEEP raised in the middle of a write, from the awake operating point, until the headers are off
.include $ROOT/spice/rf_column.sp
.include $ROOT/benches/critical_row.inc
.include $ROOT/build/stim/entry.sp
.include $ROOT/benches/awake.inc

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* The headers are off about 0.3 ns after SLEEP rises at ff, -20 C, and the run ends 5 ns later.
.options method=trap klu
.control
set wr_vecnames
set wr_singlescale
save wclk sleep clamp on_strong_n xcore.wwl0 xcore.wwl1 xcore.wwl2 xcore.wwl3 xcore.wwl4 xcore.wwl5 xcore.wwl6 xcore.wwl7 xcore.wwl8 xcore.wwl9 xcore.wwl10 xcore.wwl11 xcore.wwl12 xcore.wwl13 xcore.wwl14 xcore.wwl15 xcore.rwl0 xcore.rwl1 xcore.rwl2 xcore.rwl3 xcore.rwl4 xcore.rwl5 xcore.rwl6 xcore.rwl7 xcore.rwl8 xcore.rwl9 xcore.rwl10 xcore.rwl11 xcore.rwl12 xcore.rwl13 xcore.rwl14 xcore.rwl15 xcore.wwld rwld
tran 20p 10n 0 40p uic
wrdata waves.txt all
.endc
.end
