* the pull-up of QB is driven from a port, so there is no latch
.subckt rf_cell WBL WBLB WWL RBL RWL VDD VSS
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPDL Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPUR QB RWL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPGL WBL WWL Q VSS sg13_lv_nmos w=0.15u l=0.20u
XPGR WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.20u
.ends rf_cell
