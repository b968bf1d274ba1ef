* rf_wdelay: write pulse delay line
.subckt rf_wdelay START DONE RELEASE VDD VSS
X1 START D1 VDD VSS rf_wdelay_stage
X2 D1 D2 VDD VSS rf_wdelay_stage
X3 D2 D3 VDD VSS rf_wdelay_stage
X4 D3 D4 VDD VSS rf_wdelay_stage
X5 D4 D5 VDD VSS rf_wdelay_stage
X6 D5 D6 VDD VSS rf_wdelay_stage
X7 D6 D7 VDD VSS rf_wdelay_stage
X8 D7 D8 VDD VSS rf_wdelay_stage
X9 D8 D9 VDD VSS rf_wdelay_stage
X10 D9 D10 VDD VSS rf_wdelay_stage
X11 D10 D11 VDD VSS rf_wdelay_stage
X12 D11 DONE VDD VSS rf_wdelay_stage

* release tap
* RELEASE rises with START and falls six stages after it, so the drivers stay on, and the
* controller holds the write address, until the wordline has closed even when RST_N cuts
* the pulse short.
XRP1 RN1 START VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ series pair at twice the NMOS width
XRP2 RN D6 RN1 VDD sg13_lv_pmos w=0.60u l=0.13u $ series pair at twice the NMOS width
XRN1 RN START VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XRN2 RN D6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XBP RELEASE RN VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ two controller gate inputs and their wire
XBN RELEASE RN VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ half the PMOS
.ends rf_wdelay

.subckt rf_wdelay_stage A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.30u l=0.40u $ long channel for delay that tracks the cell write
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.40u $ half the PMOS, long for delay
.ends rf_wdelay_stage
