* read margin: read decoder, two data columns, replica and strobe load, one read of row 15
.include $ROOT/spice/rf_column.sp

.include $ROOT/benches/read_block.inc

* trapezoidal integration: within 0.7% of its run at a fifth of the step, where gear at the same
* step differed by 1.5% (step study)
.options method=trap klu
.control
save vdd rwl15 rdone strobe xone.xsns.so xzsns.so
tran 30p 3.8n 0 30p
let half = v(vdd)[0] / 2
meas tran t_one when v(xone.xsns.so)=$&half rise=1
meas tran t_strobe when v(strobe)=$&half rise=1
meas tran zero_so_peak max v(xzsns.so) from=0.8n to=$&t_strobe
let strobe_margin_ns = 1e9 * (t_strobe - t_one)
let zero_so_mv = 1e3 * zero_so_peak
echo "strobe_margin_ns = $&strobe_margin_ns"
echo "zero_so_mv = $&zero_so_mv"
.endc
.end
