* rf_bist_idle: rf_bist with BIST_EN held low, every output tied to its idle level
.subckt rf_bist WCLK RST_N BIST_EN RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 BIST_MODE BIST_WEN BIST_WADDR4 BIST_WADDR3 BIST_WADDR2 BIST_WADDR1 BIST_WADDR0 BIST_WDATA15 BIST_WDATA14 BIST_WDATA13 BIST_WDATA12 BIST_WDATA11 BIST_WDATA10 BIST_WDATA9 BIST_WDATA8 BIST_WDATA7 BIST_WDATA6 BIST_WDATA5 BIST_WDATA4 BIST_WDATA3 BIST_WDATA2 BIST_WDATA1 BIST_WDATA0 BIST_REN BIST_RADDR4 BIST_RADDR3 BIST_RADDR2 BIST_RADDR1 BIST_RADDR0 BIST_DONE BIST_FAIL VDD VSS
* Used in the decks that keep BIST_EN low, where the engine only holds these levels. One tie
* cell drives each output, because two ports of a subcircuit cannot share a node.
XTIE_BIST_MODE BIST_MODE VDD VSS sg13g2_tielo
XTIE_BIST_WEN BIST_WEN VDD VSS sg13g2_tielo
XTIE_BIST_WADDR4 BIST_WADDR4 VDD VSS sg13g2_tielo
XTIE_BIST_WADDR3 BIST_WADDR3 VDD VSS sg13g2_tielo
XTIE_BIST_WADDR2 BIST_WADDR2 VDD VSS sg13g2_tielo
XTIE_BIST_WADDR1 BIST_WADDR1 VDD VSS sg13g2_tielo
XTIE_BIST_WADDR0 BIST_WADDR0 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA15 BIST_WDATA15 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA14 BIST_WDATA14 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA13 BIST_WDATA13 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA12 BIST_WDATA12 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA11 BIST_WDATA11 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA10 BIST_WDATA10 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA9 BIST_WDATA9 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA8 BIST_WDATA8 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA7 BIST_WDATA7 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA6 BIST_WDATA6 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA5 BIST_WDATA5 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA4 BIST_WDATA4 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA3 BIST_WDATA3 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA2 BIST_WDATA2 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA1 BIST_WDATA1 VDD VSS sg13g2_tielo
XTIE_BIST_WDATA0 BIST_WDATA0 VDD VSS sg13g2_tielo
XTIE_BIST_REN BIST_REN VDD VSS sg13g2_tielo
XTIE_BIST_RADDR4 BIST_RADDR4 VDD VSS sg13g2_tielo
XTIE_BIST_RADDR3 BIST_RADDR3 VDD VSS sg13g2_tielo
XTIE_BIST_RADDR2 BIST_RADDR2 VDD VSS sg13g2_tielo
XTIE_BIST_RADDR1 BIST_RADDR1 VDD VSS sg13g2_tielo
XTIE_BIST_RADDR0 BIST_RADDR0 VDD VSS sg13g2_tielo
XTIE_BIST_DONE BIST_DONE VDD VSS sg13g2_tielo
XTIE_BIST_FAIL BIST_FAIL VDD VSS sg13g2_tielo
.ends rf_bist
