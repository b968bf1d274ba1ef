* rf_sense: skewed-inverter read sense, output register and driver
.subckt rf_sense RBL STROBE RST_N CLAMP DOUT VDD VSS
* skewed inverter
XSP SO RBL VDD VDD sg13_lv_pmos w=0.60u l=0.13u  $ 4:1 against the NMOS puts the trip near 0.65 VDD, so a falling bitline is seen early
XSN SO RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum, only has to pull SO low at precharge

* half keeper
XKP RBL SO VDD VDD sg13_lv_pmos w=0.15u l=0.50u  $ long and weak: holds an idle bitline against leakage, loses to one read stack

* output register and driver
XREG Q QN STROBE SO RST_N VDD VSS sg13g2_dfrbp_1
XOP DOUT QN VDD VDD sg13_lv_pmos w=1.20u l=0.13u $ drives a cell input plus 20 fF in about 0.1 ns at ss
XON DOUT QN VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ half the PMOS for equal edges

* sleep clamp, gate on the always-on CLAMP
XCL DOUT CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum: the register is already reset when CLAMP rises, so it only holds DOUT against a dead driver
.ends rf_sense
