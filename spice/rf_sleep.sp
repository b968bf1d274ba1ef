* rf_sleep: always-on sleep sequencer
.subckt rf_sleep SLEEP RST_N CLAMP RST_INT_N ON_WEAK_N ON_STRONG_N VDD VSS
XIN S SLEEP VDD VSS sg13g2_buf_1 $ sharpens the pin's edge for the two ramps

* strong-section delay
* Each ramp is discharged at once when SLEEP rises and charged by a long PMOS when it falls,
* so it tracks the headers, which are PMOS too.
XSP RAMPS S VDD VDD sg13_lv_pmos w=0.15u l=2.0u $ weak, sets the delay with XSC
XSN RAMPS S VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ empties the ramp in a few tens of ps
XSC RAMPS VSS cap_cmim w=7u l=7u $ the kit's smallest MIM capacitor, 74 fF, linear over the whole ramp
XSI STRONG_N RAMPS VDD VSS sg13g2_inv_1 $ low once the weak sections have filled the rails

* release delay
XRP RAMPR S VDD VDD sg13_lv_pmos w=0.15u l=2.0u $ as XSP
XRN RAMPR S VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ as XSN
XRC RAMPR VSS cap_cmim w=10u l=10u $ 150 fF: releases about 20 ns after a ramp from 0 V has settled at ss, -20 C
XRI READY_N RAMPR VDD VSS sg13g2_inv_1 $ low once the rails have settled

* outputs
XCL CLAMP READY_N VDD VSS sg13g2_buf_4 $ 34 wordline clamps of 0.5 um a bank and the output clamps
XWK ON_WEAK_N S CLAMP VDD VSS sg13g2_and2_2 $ weak sections off only once the clamps hold, on at once
XST ON_STRONG_N CLAMP STRONG_N VDD VSS sg13g2_and2_2 $ strong sections off with the weak ones, on after the strong delay
XRS RST_INT_N READY_N RST_N VDD VSS sg13g2_nor2b_2 $ the pin's reset, held low until READY_N falls; drives every register of the logic and the output registers
.ends rf_sleep
