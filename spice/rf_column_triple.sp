* rf_column_triple: three abutted columns, shared wordlines, controls and supplies
.subckt rf_column_triple WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11
+ WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 D0 D1 D2 WE PRE_N STROBE RST_N CLAMP DOUT0 DOUT1 DOUT2
+ WBL0 WBL1 WBL2 WBLB0 WBLB1 WBLB2 RBL0 RBL1 RBL2 VDD VDDR VDDW VSS
X0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D0 WE PRE_N STROBE RST_N CLAMP DOUT0 WBL0 WBLB0 RBL0 VDD VDDR VDDW VSS rf_column
X1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D1 WE PRE_N STROBE RST_N CLAMP DOUT1 WBL1 WBLB1 RBL1 VDD VDDR VDDW VSS rf_column
X2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ D2 WE PRE_N STROBE RST_N CLAMP DOUT2 WBL2 WBLB2 RBL2 VDD VDDR VDDW VSS rf_column
.ends rf_column_triple
