* rf_column_load: a column that keeps words 0 and 15 and stands in for the rest by their bitline load
.subckt rf_column_load WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 D WE PRE_N STROBE RST_N CLAMP DOUT WBL WBLB RBL VDD VDDR VDDW VSS
* cells of the words that the critical-row bench reads
XC0 WBL WBLB WWL0 RBL RWL0 VDD VSS rf_cell
XC15 WBL WBLB WWL15 RBL RWL15 VDD VSS rf_cell

* rows 1 to 14 as the junctions they put on the bitlines
* Gates tied off, so the banks also leak as fourteen idle cells do. Their own wordlines
* are never raised in the benches that use this column, so their gate load is left out.
XRS RBL VSS VSS VSS sg13_lv_nmos w=4.20u l=0.13u  $ fourteen read select devices of 0.30 um, drains on RBL
XPGL WBL VSS VSS VSS sg13_lv_nmos w=2.10u l=0.20u $ fourteen left pass gates of 0.15 um
XPGR WBLB VSS VSS VSS sg13_lv_nmos w=2.10u l=0.20u $ fourteen right pass gates of 0.15 um

* periphery
XPRE RBL PRE_N VDDR VSS rf_precharge
XDRV D WE WBL WBLB VDDW VSS rf_wdriver
XSNS RBL STROBE RST_N CLAMP DOUT VDDR VSS rf_sense

* own share of the array wires
XWIRE WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL WBLB RBL WE PRE_N STROBE VSS rf_column_wire
.ends rf_column_load
