* capacitor with a garbled value
.subckt rf_column RWL0 RBL VSS
C0 RWL0 VSS 1.5q
C1 RBL VSS 4f
.ends rf_column
