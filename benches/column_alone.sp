* drawn column alone, rows 0 and 15 written and read through its own periphery
.include $ROOT/spice/rf_column.sp

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* write row 0 with 1 and row 15 with 0, read both, then the inverse
v_rst_n src_rst_n 0 PWL(0 0 1.0n 0 1.05n {vdd})
v_d src_d 0 PWL(0 {vdd} 5.45n {vdd} 5.5n 0 21.45n 0 21.5n {vdd})
v_we src_we 0 PWL(0 0 1.95n 0 2.0n {vdd} 3.75n {vdd} 3.8n 0 5.95n 0 6.0n {vdd} 7.75n {vdd} 7.8n 0
+ 17.95n 0 18.0n {vdd} 19.75n {vdd} 19.8n 0 21.95n 0 22.0n {vdd} 23.75n {vdd} 23.8n 0)
v_wwl0 src_wwl0 0 PWL(0 0 2.15n 0 2.2n {vdd} 3.35n {vdd} 3.4n 0 18.15n 0 18.2n {vdd} 19.35n {vdd} 19.4n 0)
v_wwl15 src_wwl15 0 PWL(0 0 6.15n 0 6.2n {vdd} 7.35n {vdd} 7.4n 0 22.15n 0 22.2n {vdd} 23.35n {vdd} 23.4n 0)
v_pre_n src_pre_n 0 PWL(0 0 9.95n 0 10.0n {vdd} 11.85n {vdd} 11.9n 0 13.95n 0 14.0n {vdd} 15.85n {vdd} 15.9n 0
+ 25.95n 0 26.0n {vdd} 27.85n {vdd} 27.9n 0 29.95n 0 30.0n {vdd} 31.85n {vdd} 31.9n 0)
v_rwl0 src_rwl0 0 PWL(0 0 10.15n 0 10.2n {vdd} 11.55n {vdd} 11.6n 0 26.15n 0 26.2n {vdd} 27.55n {vdd} 27.6n 0)
v_rwl15 src_rwl15 0 PWL(0 0 14.15n 0 14.2n {vdd} 15.55n {vdd} 15.6n 0 30.15n 0 30.2n {vdd} 31.55n {vdd} 31.6n 0)
v_strobe src_strobe 0 PWL(0 0 11.35n 0 11.4n {vdd} 12.35n {vdd} 12.4n 0 15.35n 0 15.4n {vdd} 16.35n {vdd} 16.4n 0
+ 27.35n 0 27.4n {vdd} 28.35n {vdd} 28.4n 0 31.35n 0 31.4n {vdd} 32.35n {vdd} 32.4n 0)
v_off src_off 0 0

* kit cells give every input a real edge and source impedance
xdrv_rst_n rst_n src_rst_n vdrv 0 sg13g2_buf_2
xdrv_d d src_d vdrv 0 sg13g2_buf_2
xdrv_we we src_we vdrv 0 sg13g2_buf_4
xdrv_pre_n pre_n src_pre_n vdrv 0 sg13g2_buf_2
xdrv_strobe strobe src_strobe vdrv 0 sg13g2_buf_4
xdrv_wwl0 wwl0 src_wwl0 vdrv 0 sg13g2_buf_4
xdrv_wwl15 wwl15 src_wwl15 vdrv 0 sg13g2_buf_4
xdrv_rwl0 rwl0 src_rwl0 vdrv 0 sg13g2_buf_4
xdrv_rwl15 rwl15 src_rwl15 vdrv 0 sg13g2_buf_4
xdrv_off off src_off vdrv 0 sg13g2_buf_2

* column, idle wordlines held low by one driver, clamp off
* VDDR and VDDW come straight from vdd, because the headers are judged in the macro benches.
xdut wwl0 off off off off off off off off off off off off off off wwl15
+ rwl0 off off off off off off off off off off off off off off rwl15
+ d we pre_n strobe rst_n 0 dout wbl wblb rbl vdd vdd vdd 0 rf_column

* output loaded with a kit cell input and 20 fF
xload dout_load dout vdrv 0 sg13g2_inv_1
xcload dout 0 cparasitic c=20f

.options method=gear
.control
save dout vdd
tran 20p 34n
meas tran supply find v(vdd) at=1n
meas tran read0 find v(dout) at=13.8n
meas tran read1 find v(dout) at=17.8n
meas tran read2 find v(dout) at=29.8n
meas tran read3 find v(dout) at=33.8n
let passed = (read0 gt 0.9*supply) + (read1 lt 0.1*supply) + (read2 lt 0.1*supply) + (read3 gt 0.9*supply)
echo "reads_passed = $&passed"
.endc
.end
