* rf_precharge: read bitline precharge
.subckt rf_precharge RBL PRE_N VDD VSS
XPRE RBL PRE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ restores a 20 fF bitline in about 0.2 ns at ss
.ends rf_precharge
