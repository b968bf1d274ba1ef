* rf_decoder: 4-to-16 NOR row decoder with wordline drivers
.subckt rf_decoder A3 A2 A1 A0 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLD CLAMP VDD VSS
* address buffers
XB0 A0 AB0 VDD VSS rf_decoder_inv
XT0 AB0 AT0 VDD VSS rf_decoder_inv
XB1 A1 AB1 VDD VSS rf_decoder_inv
XT1 AB1 AT1 VDD VSS rf_decoder_inv
XB2 A2 AB2 VDD VSS rf_decoder_inv
XT2 AB2 AT2 VDD VSS rf_decoder_inv
XB3 A3 AB3 VDD VSS rf_decoder_inv
XT3 AB3 AT3 VDD VSS rf_decoder_inv

* predecoders, active low
XPL0 AB1 AB0 PL0 VDD VSS rf_decoder_nand2
XPL1 AB1 AT0 PL1 VDD VSS rf_decoder_nand2
XPL2 AT1 AB0 PL2 VDD VSS rf_decoder_nand2
XPL3 AT1 AT0 PL3 VDD VSS rf_decoder_nand2
XPH0 AB3 AB2 PH0 VDD VSS rf_decoder_nand2
XPH1 AB3 AT2 PH1 VDD VSS rf_decoder_nand2
XPH2 AT3 AB2 PH2 VDD VSS rf_decoder_nand2
XPH3 AT3 AT2 PH3 VDD VSS rf_decoder_nand2

* enable path
* The enable passes the same buffer and NAND stages as an address bit plus one more
* inverter pair, so it never opens a row before the predecoded address has settled.
* EN also goes straight into the last NAND, so the rows close one stage after EN falls.
XE1 EN EB1 VDD VSS rf_decoder_inv
XE2 EB1 ET1 VDD VSS rf_decoder_inv
XE3 ET1 EB2 VDD VSS rf_decoder_inv
XE4 EB2 ET2 VDD VSS rf_decoder_inv
XEN ET2 EN ENN VDD VSS rf_decoder_enand

* rows
XROW0 PL0 PH0 ENN WL0 CLAMP VDD VSS rf_decoder_row
XROW1 PL1 PH0 ENN WL1 CLAMP VDD VSS rf_decoder_row
XROW2 PL2 PH0 ENN WL2 CLAMP VDD VSS rf_decoder_row
XROW3 PL3 PH0 ENN WL3 CLAMP VDD VSS rf_decoder_row
XROW4 PL0 PH1 ENN WL4 CLAMP VDD VSS rf_decoder_row
XROW5 PL1 PH1 ENN WL5 CLAMP VDD VSS rf_decoder_row
XROW6 PL2 PH1 ENN WL6 CLAMP VDD VSS rf_decoder_row
XROW7 PL3 PH1 ENN WL7 CLAMP VDD VSS rf_decoder_row
XROW8 PL0 PH2 ENN WL8 CLAMP VDD VSS rf_decoder_row
XROW9 PL1 PH2 ENN WL9 CLAMP VDD VSS rf_decoder_row
XROW10 PL2 PH2 ENN WL10 CLAMP VDD VSS rf_decoder_row
XROW11 PL3 PH2 ENN WL11 CLAMP VDD VSS rf_decoder_row
XROW12 PL0 PH3 ENN WL12 CLAMP VDD VSS rf_decoder_row
XROW13 PL1 PH3 ENN WL13 CLAMP VDD VSS rf_decoder_row
XROW14 PL2 PH3 ENN WL14 CLAMP VDD VSS rf_decoder_row
XROW15 PL3 PH3 ENN WL15 CLAMP VDD VSS rf_decoder_row

* dummy row, always selected, tells when the wordlines have fallen
XROWD VSS VSS ENN WLD CLAMP VDD VSS rf_decoder_row
.ends rf_decoder

.subckt rf_decoder_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.40u l=0.13u $ drives four NAND inputs and the local wire
XN Y A VSS VSS sg13_lv_nmos w=0.20u l=0.13u $ half the PMOS for a balanced trip point
.ends rf_decoder_inv

.subckt rf_decoder_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u $ drives four row NOR inputs
XPB Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u $ same as XPA
XNA Y A MID VSS sg13_lv_nmos w=0.40u l=0.13u $ series pair, twice the inverter NMOS
XNB MID B VSS VSS sg13_lv_nmos w=0.40u l=0.13u $ same as XNA
.ends rf_decoder_nand2

.subckt rf_decoder_enand A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u $ four times the predecoder for seventeen row inputs
XPB Y B VDD VDD sg13_lv_pmos w=1.20u l=0.13u $ fast turn-off through EN
XNA Y A MID VSS sg13_lv_nmos w=1.60u l=0.13u $ four times the predecoder series pair
XNB MID B VSS VSS sg13_lv_nmos w=1.60u l=0.13u $ same as XNA
.ends rf_decoder_enand

.subckt rf_decoder_row PL PH ENN WL CLAMP VDD VSS
* row NOR
XP1 M1 PL VDD VDD sg13_lv_pmos w=0.90u l=0.13u $ three in series, each three times the inverter PMOS
XP2 M2 PH M1 VDD sg13_lv_pmos w=0.90u l=0.13u $ same as XP1
XP3 X ENN M2 VDD sg13_lv_pmos w=0.90u l=0.13u $ same as XP1
XN1 X PL VSS VSS sg13_lv_nmos w=0.20u l=0.13u $ minimum pull-down, parallel devices share the fall
XN2 X PH VSS VSS sg13_lv_nmos w=0.20u l=0.13u $ same as XN1
XN3 X ENN VSS VSS sg13_lv_nmos w=0.20u l=0.13u $ same as XN1, closes the row when ENN rises

* wordline driver
XI1P XB X VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ taper of three into the driver
XI1N XB X VSS VSS sg13_lv_nmos w=0.50u l=0.13u $ half the PMOS
XI2P WL XB VDD VDD sg13_lv_pmos w=2.00u l=0.13u $ 30 fF of wire and gates rise in about 0.1 ns at ss
XI2N WL XB VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ half the PMOS, the falling wordline is not on the access path

* sleep clamp, gate on the always-on CLAMP
XCL WL CLAMP VSS VSS sg13_lv_nmos w=0.50u l=0.13u $ holds the wordline near VSS while the rail is off or ramping; the decoder is held deselected by the reset then, so it never fights the driver
.ends rf_decoder_row

.subckt rf_decoder_wdummy WL VSS
* write pass gates of 16 columns
* Drain and source sit at VSS, so every channel inverts when WL rises. That is the heaviest
* load a real row can present, so the dummy wordline never falls before a real one.
XPG0 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG1 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG2 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG3 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG4 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG5 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG6 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG7 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG8 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG9 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG10 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG11 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG12 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG13 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG14 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG15 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG16 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG17 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG18 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG19 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG20 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG21 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG22 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG23 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG24 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG25 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG26 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG27 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG28 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG29 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG30 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate
XPG31 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.20u $ same as the cell write pass gate

* wordline wire
XWIRE WL VSS cparasitic c=16f $ 80 um at 0.2 fF/um
.ends rf_decoder_wdummy

.subckt rf_decoder_rdummy WL VSS
* read select gates of 16 columns and the replica
* Channels held at VSS as in the write dummy row, so RWLD never falls before a real read wordline.
XRS0 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS1 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS2 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS3 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS4 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS5 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS6 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS7 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS8 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS9 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS10 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS11 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS12 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS13 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS14 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS15 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS16 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XRS17 VSS WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device

* wordline wire
XWIRE WL VSS cparasitic c=16f $ 80 um at 0.2 fF/um
.ends rf_decoder_rdummy
