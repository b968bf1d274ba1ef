* one column share
.subckt rf_column_wire RWL0 RBL VSS
XR0 RWL0 VSS cparasitic c=1f
XRBL RBL VSS cparasitic c=10f
.ends rf_column_wire
