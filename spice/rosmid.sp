* rosmid: the register file macro, port controller and core
.subckt rosmid WCLK WEN WADDR3 WADDR2 WADDR1 WADDR0 WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 RCLK REN RADDR3 RADDR2 RADDR1 RADDR0 RST_N RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 VDD VSS
XCTRL WCLK WEN WADDR3 WADDR2 WADDR1 WADDR0 WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 RCLK REN RADDR3 RADDR2 RADDR1 RADDR0 RST_N WDONE RELEASE RDONE RWLD WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WPULSE WE RA3 RA2 RA1 RA0 RPULSE PRE_N VDD VSS rf_ctrl
XCORE WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WPULSE WE RA3 RA2 RA1 RA0 RPULSE PRE_N RST_N WDONE RELEASE RDONE RWLD RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 VDD VSS rf_core
.ends rosmid
