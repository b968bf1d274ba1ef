* critical row and column with the stimulus of the wake benches
.include ../spice/rf_column.sp
.include critical_row.inc
.include ../build/stim/wake.sp

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
