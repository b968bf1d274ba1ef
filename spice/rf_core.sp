* rf_core: array, decoders, write delay and replica, with their switched rails
.subckt rf_core WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 WPULSE WE RA3 RA2 RA1 RA0 RPULSE PRE_N RST_N WDONE RELEASE RDONE RWLD DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 CLAMP ON_WEAK_N ON_STRONG_N VDD VSS
* decoders and timing
XWDEC WA3 WA2 WA1 WA0 WPULSE WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLD CLAMP VDDR VSS rf_decoder
XRDEC RA3 RA2 RA1 RA0 RPULSE RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLD CLAMP VDDR VSS rf_decoder
XWDL WPULSE WDONE RELEASE VDDR VSS rf_wdelay
XREP RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_N RDONE STROBE VDDR VSS rf_replica

* columns
XCOL0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD0 WE PRE_N STROBE RST_N CLAMP DOUT0 WBL0 WBLB0 RBL0 VDD VDDR VDDW VSS rf_column
XCOL1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD1 WE PRE_N STROBE RST_N CLAMP DOUT1 WBL1 WBLB1 RBL1 VDD VDDR VDDW VSS rf_column
XCOL2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD2 WE PRE_N STROBE RST_N CLAMP DOUT2 WBL2 WBLB2 RBL2 VDD VDDR VDDW VSS rf_column
XCOL3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD3 WE PRE_N STROBE RST_N CLAMP DOUT3 WBL3 WBLB3 RBL3 VDD VDDR VDDW VSS rf_column
XCOL4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD4 WE PRE_N STROBE RST_N CLAMP DOUT4 WBL4 WBLB4 RBL4 VDD VDDR VDDW VSS rf_column
XCOL5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD5 WE PRE_N STROBE RST_N CLAMP DOUT5 WBL5 WBLB5 RBL5 VDD VDDR VDDW VSS rf_column
XCOL6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD6 WE PRE_N STROBE RST_N CLAMP DOUT6 WBL6 WBLB6 RBL6 VDD VDDR VDDW VSS rf_column
XCOL7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD7 WE PRE_N STROBE RST_N CLAMP DOUT7 WBL7 WBLB7 RBL7 VDD VDDR VDDW VSS rf_column
XCOL8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD8 WE PRE_N STROBE RST_N CLAMP DOUT8 WBL8 WBLB8 RBL8 VDD VDDR VDDW VSS rf_column
XCOL9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD9 WE PRE_N STROBE RST_N CLAMP DOUT9 WBL9 WBLB9 RBL9 VDD VDDR VDDW VSS rf_column
XCOL10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD10 WE PRE_N STROBE RST_N CLAMP DOUT10 WBL10 WBLB10 RBL10 VDD VDDR VDDW VSS rf_column
XCOL11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD11 WE PRE_N STROBE RST_N CLAMP DOUT11 WBL11 WBLB11 RBL11 VDD VDDR VDDW VSS rf_column
XCOL12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD12 WE PRE_N STROBE RST_N CLAMP DOUT12 WBL12 WBLB12 RBL12 VDD VDDR VDDW VSS rf_column
XCOL13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD13 WE PRE_N STROBE RST_N CLAMP DOUT13 WBL13 WBLB13 RBL13 VDD VDDR VDDW VSS rf_column
XCOL14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD14 WE PRE_N STROBE RST_N CLAMP DOUT14 WBL14 WBLB14 RBL14 VDD VDDR VDDW VSS rf_column
XCOL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WD15 WE PRE_N STROBE RST_N CLAMP DOUT15 WBL15 WBLB15 RBL15 VDD VDDR VDDW VSS rf_column

* switched rails
* A write returns 16 bitlines of about 20 fF to VDDW in about 0.2 ns, and a read charges 16
* outputs of 25 fF and the read bitlines from VDDR, so each rail holds its own charge in MOS
* decoupling and its header only refills it between accesses.
XHR0 VDD VDDR ON_WEAK_N ON_STRONG_N rf_header
XHR1 VDD VDDR ON_WEAK_N ON_STRONG_N rf_header
XHR2 VDD VDDR ON_WEAK_N ON_STRONG_N rf_header
XHW0 VDD VDDW ON_WEAK_N ON_STRONG_N rf_header
XHW1 VDD VDDW ON_WEAK_N ON_STRONG_N rf_header
XCR VDDR VSS VDDR VDDR sg13_lv_pmos w=120u l=10u ng=12 $ PMOS decoupling, 14.6 pF, a tenth of the NMOS gate leakage: holds a read's droop near 45 mV at ss, -20 C
XCW VDDW VSS VDDW VDDW sg13_lv_pmos w=80u l=10u ng=8 $ 9.8 pF: holds a write's bitline restore near 33 mV at ss, -20 C

* dummy wordline loads
XCWWD WWLD VSS rf_decoder_wdummy
XCRWD RWLD VSS rf_decoder_rdummy
.ends rf_core
