* core with two columns and a decoder wire
.subckt rf_core RWL0 RBL0 RBL1 VSS
XCOL0 RWL0 RBL0 VSS rf_column
XCOL1 RWL0 RBL1 VSS rf_column
XDEC RWL0 VSS cparasitic c=3f
.ends rf_core
