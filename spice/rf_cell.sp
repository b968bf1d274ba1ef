* rf_cell: 8T register-file bit cell
.subckt rf_cell WBL WBLB WWL RBL RWL VDD VSS
* storage latch
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ minimum pull-up, weakest against the write pass gate
XPDL Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ twice the pull-up for a balanced hold trip point at 0.9 V
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ mirror of PUL
XPDR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ mirror of PDL

* write port
XPGL WBL WWL Q VSS sg13_lv_nmos w=0.15u l=0.20u  $ longer than minimum as the sizing method asks, for less mismatch (it leaks more than at 0.13 um in this kit)
XPGR WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.20u $ mirror of PGL

* decoupled read port
XRD RBL_MID Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ sized with RS for the bitline time
XRS RBL RWL RBL_MID VSS sg13_lv_nmos w=0.30u l=0.13u $ matches RD, stack current sets the read time
.ends rf_cell
