* rosmid32: the banked 32-word macro, controller, self-test and both banks
* The supply is named VDDM inside. With the hundred spare parameters that signoff appends to a
* deck, ngspice replaced a node named VDD on the 103-node controller line by the parameter vdd,
* which left the controller unpowered.
.subckt rosmid32 WCLK WEN WADDR4 WADDR3 WADDR2 WADDR1 WADDR0 WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 RCLK REN RADDR4 RADDR3 RADDR2 RADDR1 RADDR0 RST_N SLEEP BIST_EN RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 BIST_DONE BIST_FAIL VDDM VSS
* always-on sequencer and the logic's switched rail
* RST_N reaches only the sequencer, over about 25 um of wire from its pin.
XWRST RST_N VSS cparasitic c=5f $ 25 um at 0.2 fF/um
XSLEEP SLEEP RST_N CLAMP RST_INT_N ON_WEAK_N ON_STRONG_N VDDM VSS rf_sleep
XHL0 VDDM VDDL ON_WEAK_N ON_STRONG_N rf_header
XHL1 VDDM VDDL ON_WEAK_N ON_STRONG_N rf_header
XHL2 VDDM VDDL ON_WEAK_N ON_STRONG_N rf_header
XHL3 VDDM VDDL ON_WEAK_N ON_STRONG_N rf_header
XHL4 VDDM VDDL ON_WEAK_N ON_STRONG_N rf_header
XHL5 VDDM VDDL ON_WEAK_N ON_STRONG_N rf_header
XCL VDDL VSS VDDL VDDL sg13_lv_pmos w=400u l=10u ng=40 $ PMOS decoupling, 49 pF for the clock edges of the controller, the self-test and both pulse registers, twice rosmid's

* self-test, controller and banks
XBIST WCLK RST_INT_N BIST_EN RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 BIST_MODE BIST_WEN BIST_WADDR4 BIST_WADDR3 BIST_WADDR2 BIST_WADDR1 BIST_WADDR0 BIST_WDATA15 BIST_WDATA14 BIST_WDATA13 BIST_WDATA12 BIST_WDATA11 BIST_WDATA10 BIST_WDATA9 BIST_WDATA8 BIST_WDATA7 BIST_WDATA6 BIST_WDATA5 BIST_WDATA4 BIST_WDATA3 BIST_WDATA2 BIST_WDATA1 BIST_WDATA0 BIST_REN BIST_RADDR4 BIST_RADDR3 BIST_RADDR2 BIST_RADDR1 BIST_RADDR0 BIST_DONE BIST_FAIL VDDL VSS rf_bist
XCTRL WCLK WEN WADDR4 WADDR3 WADDR2 WADDR1 WADDR0 WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 RCLK REN RADDR4 RADDR3 RADDR2 RADDR1 RADDR0 RST_INT_N BIST_MODE BIST_WEN BIST_WADDR4 BIST_WADDR3 BIST_WADDR2 BIST_WADDR1 BIST_WADDR0 BIST_WDATA15 BIST_WDATA14 BIST_WDATA13 BIST_WDATA12 BIST_WDATA11 BIST_WDATA10 BIST_WDATA9 BIST_WDATA8 BIST_WDATA7 BIST_WDATA6 BIST_WDATA5 BIST_WDATA4 BIST_WDATA3 BIST_WDATA2 BIST_WDATA1 BIST_WDATA0 BIST_REN BIST_RADDR4 BIST_RADDR3 BIST_RADDR2 BIST_RADDR1 BIST_RADDR0 WE0 WE1 RDONE0 RDONE1 WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WSEL0 WSEL1 RA3 RA2 RA1 RA0 RSEL0 RSEL1 SEL VDDL VSS rf_ctrl32
XBANKS WCLK WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WSEL0 WSEL1 RCLK RA3 RA2 RA1 RA0 RSEL0 RSEL1 SEL RST_INT_N WE0 WE1 RDONE0 RDONE1 RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 CLAMP ON_WEAK_N ON_STRONG_N VDDM VDDL VSS rf_banks
.ends rosmid32
