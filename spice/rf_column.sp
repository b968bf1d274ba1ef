* rf_column: one data column of sixteen cells with its periphery
.subckt rf_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 D WE PRE_N STROBE RST_N CLAMP DOUT WBL WBLB RBL VDD VDDR VDDW VSS
* cells
XC0 WBL WBLB WWL0 RBL RWL0 VDD VSS rf_cell
XC1 WBL WBLB WWL1 RBL RWL1 VDD VSS rf_cell
XC2 WBL WBLB WWL2 RBL RWL2 VDD VSS rf_cell
XC3 WBL WBLB WWL3 RBL RWL3 VDD VSS rf_cell
XC4 WBL WBLB WWL4 RBL RWL4 VDD VSS rf_cell
XC5 WBL WBLB WWL5 RBL RWL5 VDD VSS rf_cell
XC6 WBL WBLB WWL6 RBL RWL6 VDD VSS rf_cell
XC7 WBL WBLB WWL7 RBL RWL7 VDD VSS rf_cell
XC8 WBL WBLB WWL8 RBL RWL8 VDD VSS rf_cell
XC9 WBL WBLB WWL9 RBL RWL9 VDD VSS rf_cell
XC10 WBL WBLB WWL10 RBL RWL10 VDD VSS rf_cell
XC11 WBL WBLB WWL11 RBL RWL11 VDD VSS rf_cell
XC12 WBL WBLB WWL12 RBL RWL12 VDD VSS rf_cell
XC13 WBL WBLB WWL13 RBL RWL13 VDD VSS rf_cell
XC14 WBL WBLB WWL14 RBL RWL14 VDD VSS rf_cell
XC15 WBL WBLB WWL15 RBL RWL15 VDD VSS rf_cell

* periphery on the switched rails, cells on VDD
XPRE RBL PRE_N VDDR VSS rf_precharge
XDRV D WE WBL WBLB VDDW VSS rf_wdriver
XSNS RBL STROBE RST_N CLAMP DOUT VDDR VSS rf_sense
.ends rf_column
