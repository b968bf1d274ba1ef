* rf_banks: the two rf_core banks with their pulse registers, the output multiplexer and the wires that rosmid32 adds
.subckt rf_banks WCLK WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WSEL0 WSEL1 RCLK RA3 RA2 RA1 RA0 RSEL0 RSEL1 SEL RST_N WE0 WE1_C RDONE0 RDONE1_C RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 CLAMP ON_WEAK_N ON_STRONG_N VDD VDDL VSS
* banks
XBANK0 WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WPULSE0 WE0 RA3 RA2 RA1 RA0 RPULSE0 PRE_N0 RST_N WDONE0 RELEASE0 RDONE0 RWLD0 DOUT0_15 DOUT0_14 DOUT0_13 DOUT0_12 DOUT0_11 DOUT0_10 DOUT0_9 DOUT0_8 DOUT0_7 DOUT0_6 DOUT0_5 DOUT0_4 DOUT0_3 DOUT0_2 DOUT0_1 DOUT0_0 CLAMP ON_WEAK_N ON_STRONG_N VDD VSS rf_core
XBANK1 WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WPULSE1 WE1 RA3 RA2 RA1 RA0 RPULSE1 PRE_N1 RST_N WDONE1 RELEASE1 RDONE1 RWLD1 DOUT1_15 DOUT1_14 DOUT1_13 DOUT1_12 DOUT1_11 DOUT1_10 DOUT1_9 DOUT1_8 DOUT1_7 DOUT1_6 DOUT1_5 DOUT1_4 DOUT1_3 DOUT1_2 DOUT1_1 DOUT1_0 CLAMP ON_WEAK_N ON_STRONG_N VDD VSS rf_core

* Each bank's pulse registers and enables sit beside the bank, so every self-timed loop is
* rf_ctrl's with rosmid's short wires. Bank 0's face the logic strip. They are logic, on
* VDDL, so that the supply current leaves them out as it leaves out the controller.
XPULSE0 WCLK WSEL0 RCLK RSEL0 RST_N WDONE0 RELEASE0 RDONE0 RWLD0 WPULSE0 WE0 RPULSE0 PRE_N0 VDDL VSS rf_pulse
XPULSE1 WCLK WSEL1 RCLK RSEL1 RST_N WDONE1 RELEASE1 RDONE1 RWLD1 WPULSE1 WE1 RPULSE1 PRE_N1 VDDL VSS rf_pulse

* output multiplexer on a switched rail of its own, VDDO, made from the core supply so that the
* supply current counts it; each output is clamped low while the rail is off
XHO0 VDD VDDO ON_WEAK_N ON_STRONG_N rf_header
XHO1 VDD VDDO ON_WEAK_N ON_STRONG_N rf_header
XCO VDDO VSS VDDO VDDO sg13_lv_pmos w=120u l=10u ng=12 $ PMOS decoupling, 14.6 pF for 16 outputs of 25 fF switching at once
XMUX SELB DOUT0_15 DOUT0_14 DOUT0_13 DOUT0_12 DOUT0_11 DOUT0_10 DOUT0_9 DOUT0_8 DOUT0_7 DOUT0_6 DOUT0_5 DOUT0_4 DOUT0_3 DOUT0_2 DOUT0_1 DOUT0_0 DOUT1_15 DOUT1_14 DOUT1_13 DOUT1_12 DOUT1_11 DOUT1_10 DOUT1_9 DOUT1_8 DOUT1_7 DOUT1_6 DOUT1_5 DOUT1_4 DOUT1_3 DOUT1_2 DOUT1_1 DOUT1_0 RDATA15 RDATA14 RDATA13 RDATA12 RDATA11 RDATA10 RDATA9 RDATA8 RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 VDDO VSS rf_outmux

XCL15 RDATA15 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum: the multiplexer reads a reset bank when CLAMP rises, so it only holds RDATA against a dead driver
XCL14 RDATA14 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL13 RDATA13 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL12 RDATA12 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL11 RDATA11 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL10 RDATA10 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL9 RDATA9 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL8 RDATA8 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL7 RDATA7 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL6 RDATA6 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL5 RDATA5 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL4 RDATA4 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL3 RDATA3 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL2 RDATA2 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL1 RDATA1 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15
XCL0 RDATA0 CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XCL15

* Bank 0 sits against the logic strip as rf_core sits against rf_ctrl in rosmid, so its own
* wires are as short as there and get no load. Bank 1 is stacked on bank 0, and every wire
* to it crosses bank 0 on Metal4: 90 um at 0.2 fF/um, about 18 fF.

* address, data and reset, shared by both banks
XWWA3 WA3 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWA2 WA2 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWA1 WA1 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWA0 WA0 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD15 WD15 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD14 WD14 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD13 WD13 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD12 WD12 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD11 WD11 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD10 WD10 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD9 WD9 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD8 WD8 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD7 WD7 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD6 WD6 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD5 WD5 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD4 WD4 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD3 WD3 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD2 WD2 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD1 WD1 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWWD0 WD0 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWRA3 RA3 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWRA2 RA2 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWRA1 RA1 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWRA0 RA0 VSS cparasitic c=18f $ on over bank 0 to bank 1
XWRST_N RST_N VSS cparasitic c=18f $ on over bank 0 to bank 1

* Clocks to bank 1's pulse registers, straight from the pins so that both banks' registers
* take one edge. A repeater here put 0.22 ns of skew between the banks at ss, -20 C, so the
* pins take the 18 fF of wire instead.
XWWCLK WCLK VSS cparasitic c=18f $ over bank 0 to bank 1
XWRCLK RCLK VSS cparasitic c=18f $ over bank 0 to bank 1

* bank 1 select, decoded by the controller
XWWSEL1 WSEL1 VSS cparasitic c=18f $ over bank 0
XWRSEL1 RSEL1 VSS cparasitic c=18f $ over bank 0

* Bank 1 returns that the controller needs, outside every loop: RDONE1 clocks the output
* select and WE1 holds WA and WD. Repeated at bank 1's edge so that the wire does not slow
* the bank's own nodes.
XRRDONE1 RDONE1_C RDONE1 VDDO VSS sg13g2_buf_2 $ the output select's clock, on the access path of reads that change bank
XRWE1 WE1_C WE1 VDDO VSS sg13g2_buf_1 $ holds WA and WD only, so the smallest buffer
XWRDONE1 RDONE1_C VSS cparasitic c=18f $ over bank 0
XWWE1 WE1_C VSS cparasitic c=18f $ over bank 0

* bank outputs to the multiplexer
* The longer wire of bank 1 costs about 0.10 ns behind the output driver of rf_sense at ss.
XWDOUT0_15 DOUT0_15 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_14 DOUT0_14 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_13 DOUT0_13 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_12 DOUT0_12 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_11 DOUT0_11 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_10 DOUT0_10 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_9 DOUT0_9 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_8 DOUT0_8 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_7 DOUT0_7 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_6 DOUT0_6 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_5 DOUT0_5 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_4 DOUT0_4 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_3 DOUT0_3 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_2 DOUT0_2 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_1 DOUT0_1 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT0_0 DOUT0_0 VSS cparasitic c=4f $ 20 um to the multiplexer
XWDOUT1_15 DOUT1_15 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_14 DOUT1_14 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_13 DOUT1_13 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_12 DOUT1_12 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_11 DOUT1_11 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_10 DOUT1_10 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_9 DOUT1_9 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_8 DOUT1_8 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_7 DOUT1_7 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_6 DOUT1_6 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_5 DOUT1_5 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_4 DOUT1_4 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_3 DOUT1_3 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_2 DOUT1_2 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_1 DOUT1_1 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0
XWDOUT1_0 DOUT1_0 VSS cparasitic c=22f $ 20 um plus 90 um over bank 0

* Output select, buffered at the middle of the multiplexer strip: 16 select inputs of 5 fF and
* the wire are about 100 fF, which the kit register that holds the select drove itself before.
* The select must reach the multiplexer at least one gate delay after the new bank's data. Without
* a delay it came 0.036 ns after bank 0's data at ss, -20 C and 0.047 ns at tt, less than its own
* buffer's 0.16 and 0.10 ns, because bank 0's RDONE0 clocks the select register over no wire.
XDSEL SELD SEL VDDO VSS sg13g2_dlygate4sd1_1 $ the kit's shortest delay cell, 0.13 ns at typical into the buffer: both banks' reads that change bank wait for it
XBSEL SELB SELD VDDO VSS sg13g2_buf_8 $ 100 fF in 0.10 ns at tt and 0.16 ns at ss; its 8.6 fF input is light for the delay cell
XWSEL SELB VSS cparasitic c=17f $ along 16 multiplexers under the 83 um bank
.ends rf_banks
