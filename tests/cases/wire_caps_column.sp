* extracted column with mixed capacitor forms
.subckt rf_column RWL0 RWL1 RBL WBL VDD VSS
X0 RBL RWL0 mid VSS sg13_lv_nmos w=0.3u l=0.13u
C0 RWL0 VSS 1.5f
C1 RBL RWL0
+ 0.25fF
C2 RWL1 RWL0 5e-16
C3 RBL VSS 4f
C4 WBL RBL 0.002p
C5 RWL0 RWL0 9f
.ends rf_column
C9 RWL0 VSS 7f
