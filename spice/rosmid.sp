* rosmid: the register file macro, port controller and core
.subckt rosmid WCLK WEN WADDR3 WADDR2 WADDR1 WADDR0 WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 RCLK REN RADDR3 RADDR2 RADDR1 RADDR0 RST_N SLEEP RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 VDD VSS
* always-on sequencer and the logic's switched rail
* RST_N reaches only the sequencer, over about 25 um of wire from its pin.
XWRST RST_N VSS cparasitic c=5f $ 25 um at 0.2 fF/um
XSLEEP SLEEP RST_N CLAMP RST_INT_N ON_WEAK_N ON_STRONG_N VDD VSS rf_sleep
XHL0 VDD VDDL ON_WEAK_N ON_STRONG_N rf_header
XHL1 VDD VDDL ON_WEAK_N ON_STRONG_N rf_header
XHL2 VDD VDDL ON_WEAK_N ON_STRONG_N rf_header
XHL3 VDD VDDL ON_WEAK_N ON_STRONG_N rf_header
XCL VDDL VSS VDDL VDDL sg13_lv_pmos w=200u l=10u ng=20 $ PMOS decoupling, 24 pF: a clock edge of the controller drooped 2.4 pF by 110 mV at ss, -20 C

* controller and core
XCTRL WCLK WEN WADDR3 WADDR2 WADDR1 WADDR0 WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 RCLK REN RADDR3 RADDR2 RADDR1 RADDR0 RST_INT_N WDONE RELEASE RDONE RWLD WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WPULSE WE RA3 RA2 RA1 RA0 RPULSE PRE_N VDDL VSS rf_ctrl
XCORE WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WPULSE WE RA3 RA2 RA1 RA0 RPULSE PRE_N RST_INT_N WDONE RELEASE RDONE RWLD RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 CLAMP ON_WEAK_N ON_STRONG_N VDD VSS rf_core
.ends rosmid
