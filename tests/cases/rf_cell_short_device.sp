.subckt rf_cell WBL WBLB WWL RBL RWL VDD VSS
XPUL Q QB VDD sg13_lv_pmos w=0.15u l=0.13u
XPDL Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends rf_cell
