* rf_core: array, decoders, write delay and replica with estimated wire loads
.subckt rf_core WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WPULSE WE RA3 RA2 RA1 RA0 RPULSE PRE_N RST_N WDONE RELEASE RDONE RWLD DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDD VSS
* decoders and timing
XWDEC WA3 WA2 WA1 WA0 WPULSE WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLD VDD VSS rf_decoder
XRDEC RA3 RA2 RA1 RA0 RPULSE RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLD VDD VSS rf_decoder
XWDL WPULSE WDONE RELEASE VDD VSS rf_wdelay
XREP RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_N RDONE STROBE VDD VSS rf_replica

* columns
XCOL0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD0 WE PRE_N STROBE RST_N DOUT0 WBL0 WBLB0 RBL0 VDD VSS rf_column
XCOL1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD1 WE PRE_N STROBE RST_N DOUT1 WBL1 WBLB1 RBL1 VDD VSS rf_column
XCOL2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD2 WE PRE_N STROBE RST_N DOUT2 WBL2 WBLB2 RBL2 VDD VSS rf_column
XCOL3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD3 WE PRE_N STROBE RST_N DOUT3 WBL3 WBLB3 RBL3 VDD VSS rf_column
XCOL4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD4 WE PRE_N STROBE RST_N DOUT4 WBL4 WBLB4 RBL4 VDD VSS rf_column
XCOL5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD5 WE PRE_N STROBE RST_N DOUT5 WBL5 WBLB5 RBL5 VDD VSS rf_column
XCOL6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD6 WE PRE_N STROBE RST_N DOUT6 WBL6 WBLB6 RBL6 VDD VSS rf_column
XCOL7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD7 WE PRE_N STROBE RST_N DOUT7 WBL7 WBLB7 RBL7 VDD VSS rf_column
XCOL8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD8 WE PRE_N STROBE RST_N DOUT8 WBL8 WBLB8 RBL8 VDD VSS rf_column
XCOL9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD9 WE PRE_N STROBE RST_N DOUT9 WBL9 WBLB9 RBL9 VDD VSS rf_column
XCOL10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD10 WE PRE_N STROBE RST_N DOUT10 WBL10 WBLB10 RBL10 VDD VSS rf_column
XCOL11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD11 WE PRE_N STROBE RST_N DOUT11 WBL11 WBLB11 RBL11 VDD VSS rf_column
XCOL12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD12 WE PRE_N STROBE RST_N DOUT12 WBL12 WBLB12 RBL12 VDD VSS rf_column
XCOL13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD13 WE PRE_N STROBE RST_N DOUT13 WBL13 WBLB13 RBL13 VDD VSS rf_column
XCOL14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD14 WE PRE_N STROBE RST_N DOUT14 WBL14 WBLB14 RBL14 VDD VSS rf_column
XCOL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD15 WE PRE_N STROBE RST_N DOUT15 WBL15 WBLB15 RBL15 VDD VSS rf_column

* wire loads
* 0.2 fF/um on a 4.5 um by 3 um cell: 80 um of wordline and 50 um of bitline.
* They go away once a block's extracted netlist takes its place.
XCWW0 WWL0 VSS cparasitic c=16f
XCWW1 WWL1 VSS cparasitic c=16f
XCWW2 WWL2 VSS cparasitic c=16f
XCWW3 WWL3 VSS cparasitic c=16f
XCWW4 WWL4 VSS cparasitic c=16f
XCWW5 WWL5 VSS cparasitic c=16f
XCWW6 WWL6 VSS cparasitic c=16f
XCWW7 WWL7 VSS cparasitic c=16f
XCWW8 WWL8 VSS cparasitic c=16f
XCWW9 WWL9 VSS cparasitic c=16f
XCWW10 WWL10 VSS cparasitic c=16f
XCWW11 WWL11 VSS cparasitic c=16f
XCWW12 WWL12 VSS cparasitic c=16f
XCWW13 WWL13 VSS cparasitic c=16f
XCWW14 WWL14 VSS cparasitic c=16f
XCWW15 WWL15 VSS cparasitic c=16f
XCRW0 RWL0 VSS cparasitic c=16f
XCRW1 RWL1 VSS cparasitic c=16f
XCRW2 RWL2 VSS cparasitic c=16f
XCRW3 RWL3 VSS cparasitic c=16f
XCRW4 RWL4 VSS cparasitic c=16f
XCRW5 RWL5 VSS cparasitic c=16f
XCRW6 RWL6 VSS cparasitic c=16f
XCRW7 RWL7 VSS cparasitic c=16f
XCRW8 RWL8 VSS cparasitic c=16f
XCRW9 RWL9 VSS cparasitic c=16f
XCRW10 RWL10 VSS cparasitic c=16f
XCRW11 RWL11 VSS cparasitic c=16f
XCRW12 RWL12 VSS cparasitic c=16f
XCRW13 RWL13 VSS cparasitic c=16f
XCRW14 RWL14 VSS cparasitic c=16f
XCRW15 RWL15 VSS cparasitic c=16f
XCWWD WWLD VSS cparasitic c=30f $ wire plus the gates of a real row, so WWLD never falls first
XCRWD RWLD VSS cparasitic c=30f $ wire plus the gates of a real row, so RWLD never falls first
XCWB0 WBL0 VSS cparasitic c=10f
XCWBB0 WBLB0 VSS cparasitic c=10f
XCRB0 RBL0 VSS cparasitic c=10f
XCWB1 WBL1 VSS cparasitic c=10f
XCWBB1 WBLB1 VSS cparasitic c=10f
XCRB1 RBL1 VSS cparasitic c=10f
XCWB2 WBL2 VSS cparasitic c=10f
XCWBB2 WBLB2 VSS cparasitic c=10f
XCRB2 RBL2 VSS cparasitic c=10f
XCWB3 WBL3 VSS cparasitic c=10f
XCWBB3 WBLB3 VSS cparasitic c=10f
XCRB3 RBL3 VSS cparasitic c=10f
XCWB4 WBL4 VSS cparasitic c=10f
XCWBB4 WBLB4 VSS cparasitic c=10f
XCRB4 RBL4 VSS cparasitic c=10f
XCWB5 WBL5 VSS cparasitic c=10f
XCWBB5 WBLB5 VSS cparasitic c=10f
XCRB5 RBL5 VSS cparasitic c=10f
XCWB6 WBL6 VSS cparasitic c=10f
XCWBB6 WBLB6 VSS cparasitic c=10f
XCRB6 RBL6 VSS cparasitic c=10f
XCWB7 WBL7 VSS cparasitic c=10f
XCWBB7 WBLB7 VSS cparasitic c=10f
XCRB7 RBL7 VSS cparasitic c=10f
XCWB8 WBL8 VSS cparasitic c=10f
XCWBB8 WBLB8 VSS cparasitic c=10f
XCRB8 RBL8 VSS cparasitic c=10f
XCWB9 WBL9 VSS cparasitic c=10f
XCWBB9 WBLB9 VSS cparasitic c=10f
XCRB9 RBL9 VSS cparasitic c=10f
XCWB10 WBL10 VSS cparasitic c=10f
XCWBB10 WBLB10 VSS cparasitic c=10f
XCRB10 RBL10 VSS cparasitic c=10f
XCWB11 WBL11 VSS cparasitic c=10f
XCWBB11 WBLB11 VSS cparasitic c=10f
XCRB11 RBL11 VSS cparasitic c=10f
XCWB12 WBL12 VSS cparasitic c=10f
XCWBB12 WBLB12 VSS cparasitic c=10f
XCRB12 RBL12 VSS cparasitic c=10f
XCWB13 WBL13 VSS cparasitic c=10f
XCWBB13 WBLB13 VSS cparasitic c=10f
XCRB13 RBL13 VSS cparasitic c=10f
XCWB14 WBL14 VSS cparasitic c=10f
XCWBB14 WBLB14 VSS cparasitic c=10f
XCRB14 RBL14 VSS cparasitic c=10f
XCWB15 WBL15 VSS cparasitic c=10f
XCWBB15 WBLB15 VSS cparasitic c=10f
XCRB15 RBL15 VSS cparasitic c=10f
XCSTR STROBE VSS cparasitic c=16f
XCPRE PRE_N VSS cparasitic c=16f
XCWE WE VSS cparasitic c=16f
.ends rf_core
