.subckt rf_cell WBL WBLB WWL RBL RWL VDD VSS
XPUL Q QB VDD VDD sg13_lv_pmos w=wide l=0.13u
.ends rf_cell
