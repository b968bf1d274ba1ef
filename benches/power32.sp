* rosmid32 core supply current at 20 MHz, one read and one write a cycle, banks in turn
.include $ROOT/spice/rf_column.sp
.include $ROOT/spice/rf_column_wire.sp
.include $ROOT/spice/rf_core.sp
.include $ROOT/spice/rf_banks.sp
.include $ROOT/spice/rf_bist_idle.sp
.include $ROOT/build/ctrl/rf_ctrl32.sp
.include $ROOT/build/ctrl/rf_pulse.sp
.include $ROOT/build/ctrl/rf_outmux.sp
.include $ROOT/build/stim/power32.sp
.include $ROOT/benches/awake_power32.inc

* supplies, the banks and the output multiplexer apart from the controller and the self-test
vcore vcore 0 {vdd}
vctrl vctrl 0 {vdd}
vdrv vdrv 0 {vdd}

* rosmid32 as its own netlist wires it, split between the two supplies: the sequencer and the
* logic's rail on the controller's, the banks and the multiplexer behind their headers on the core's
xwrst rst_n 0 cparasitic c=5f
xsleep sleep rst_n clamp rst_int_n on_weak_n on_strong_n vctrl 0 rf_sleep
xhl0 vctrl vddl on_weak_n on_strong_n rf_header
xhl1 vctrl vddl on_weak_n on_strong_n rf_header
xhl2 vctrl vddl on_weak_n on_strong_n rf_header
xhl3 vctrl vddl on_weak_n on_strong_n rf_header
xhl4 vctrl vddl on_weak_n on_strong_n rf_header
xhl5 vctrl vddl on_weak_n on_strong_n rf_header
xcl vddl 0 vddl vddl sg13_lv_pmos w=400u l=10u ng=40
xbist wclk rst_int_n bist_en rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 bist_mode bist_wen bist_waddr4 bist_waddr3 bist_waddr2 bist_waddr1 bist_waddr0 bist_wdata15 bist_wdata14 bist_wdata13 bist_wdata12 bist_wdata11 bist_wdata10 bist_wdata9 bist_wdata8 bist_wdata7 bist_wdata6 bist_wdata5 bist_wdata4 bist_wdata3 bist_wdata2 bist_wdata1 bist_wdata0 bist_ren bist_raddr4 bist_raddr3 bist_raddr2 bist_raddr1 bist_raddr0 bist_done bist_fail vddl 0 rf_bist
xctrl wclk wen waddr4 waddr3 waddr2 waddr1 waddr0 wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 rclk ren raddr4 raddr3 raddr2 raddr1 raddr0 rst_int_n bist_mode bist_wen bist_waddr4 bist_waddr3 bist_waddr2 bist_waddr1 bist_waddr0 bist_wdata15 bist_wdata14 bist_wdata13 bist_wdata12 bist_wdata11 bist_wdata10 bist_wdata9 bist_wdata8 bist_wdata7 bist_wdata6 bist_wdata5 bist_wdata4 bist_wdata3 bist_wdata2 bist_wdata1 bist_wdata0 bist_ren bist_raddr4 bist_raddr3 bist_raddr2 bist_raddr1 bist_raddr0 we0 we1 rdone0 rdone1 wa3 wa2 wa1 wa0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 wsel0 wsel1 ra3 ra2 ra1 ra0 rsel0 rsel1 sel vddl 0 rf_ctrl32
xbanks wclk wa3 wa2 wa1 wa0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 wsel0 wsel1 rclk ra3 ra2 ra1 ra0 rsel0 rsel1 sel rst_int_n we0 we1 rdone0 rdone1 rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 clamp on_weak_n on_strong_n vcore vddl 0 rf_banks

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

.options method=gear klu
.control
save vcore#branch rclk
tran 50p 206n 0 250p uic
* the last two cycles, one with each bank read
meas tran core_current avg i(vcore) from=105n to=205n
let idd_ua = -1e6 * core_current
echo "idd_ua = $&idd_ua"
.endc
.end
