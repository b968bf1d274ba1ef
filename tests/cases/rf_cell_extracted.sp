* rf_cell with extracted names, swapped terminals and parasitics
.subckt rf_cell VDD VSS WWL WBL WBLB RWL RBL
X0 VDD n5 n7 VDD sg13_lv_pmos w=0.15u l=0.13u
X1 n7 n5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 VDD n7 n5 VDD sg13_lv_pmos
+ w=150n l=130n
X3 VSS n7 n5 VSS sg13_lv_nmos w=300n l=130n
X4 n5 WWL WBL VSS sg13_lv_nmos w=0.15u l=0.2u
X5 WBLB WWL n7 VSS sg13_lv_nmos w=0.15u l=0.2u
X6 n9 n5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X7 RBL RWL n9 VSS sg13_lv_nmos w=0.3u l=0.13u
C0 n5 VSS 0.2f
C1 n7 VSS 0.2f
.ends rf_cell
