* rf_periphery: sense, write driver and precharge of one column, as drawn below the array
.subckt rf_periphery D WE PRE_N STROBE RST_N DOUT WBL WBLB RBL VDD VSS
XSENSE RBL STROBE RST_N DOUT VDD VSS rf_sense
XWD D WE WBL WBLB VDD VSS rf_wdriver
XPRE RBL PRE_N VDD VSS rf_precharge
.ends rf_periphery
