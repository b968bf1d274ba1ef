* sleep and idle current, from the sleep operating point with the checkerboard on every cell
.include $ROOT/spice/rf_column.sp
.include $ROOT/spice/rf_column_wire.sp
.include $ROOT/spice/rf_core.sp
.include $ROOT/spice/rosmid.sp
.include $ROOT/build/ctrl/rf_ctrl.sp
.include $ROOT/build/stim/standby.sp

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* macro
xdut wclk wen waddr3 waddr2 waddr1 waddr0 wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 rclk ren raddr3 raddr2 raddr1 raddr0 rst_n sleep rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 vdd 0 rosmid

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

* trapezoidal integration: within 0.8% of gear and of its own run at a fifth of the step, in
* 14% less CPU (step study)
.options method=trap klu
.control
set wr_vecnames
set wr_singlescale
save vdd#branch sleep xdut.vddl xdut.xcore.vddr xdut.xcore.vddw
* The operating point has SLEEP high, so every switched rail starts at its leakage equilibrium
* and the sleep current is steady from the start. SLEEP falls at 12 ns. The decoupling is still
* charging 33 ns later, so the idle window starts at 60 ns, and the current of each half of it is
* printed to show the drift.
tran 50p 78n 0 250p
meas tran sleep_current avg i(vdd) from=2n to=11n
meas tran idle_current avg i(vdd) from=60n to=78n
meas tran idle_first avg i(vdd) from=60n to=69n
meas tran idle_second avg i(vdd) from=69n to=78n
meas tran vddl_sleep find v(xdut.vddl) at=11n
meas tran vddr_sleep find v(xdut.xcore.vddr) at=11n
meas tran vddw_sleep find v(xdut.xcore.vddw) at=11n
let ileak_ua = -1e6 * sleep_current
let idle_ua = -1e6 * idle_current
let idle_first_ua = -1e6 * idle_first
let idle_second_ua = -1e6 * idle_second
echo "ileak_ua = $&ileak_ua"
echo "idle_ua = $&idle_ua"
echo "idle_first_ua = $&idle_first_ua"
echo "idle_second_ua = $&idle_second_ua"
echo "vddl_sleep_v = $&vddl_sleep"
echo "vddr_sleep_v = $&vddr_sleep"
echo "vddw_sleep_v = $&vddw_sleep"
wrdata waves.txt all
.endc
.end
