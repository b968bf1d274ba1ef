* rf_replica: self-timing column for the read strobe
.subckt rf_replica RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PRE_N RDONE STROBE VDD VSS
* paired always-on read stacks
* Two stacks a row average their mismatch. With the bitline load below they discharge
* about 30% slower than one data stack on one data bitline.
XS0A RBLR RWL0 M0A VSS sg13_lv_nmos w=0.30u l=0.13u $ same stack as the cell read port
XD0A M0A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS0B RBLR RWL0 M0B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD0B M0B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS1A RBLR RWL1 M1A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD1A M1A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS1B RBLR RWL1 M1B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD1B M1B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS2A RBLR RWL2 M2A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD2A M2A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS2B RBLR RWL2 M2B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD2B M2B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS3A RBLR RWL3 M3A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD3A M3A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS3B RBLR RWL3 M3B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD3B M3B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS4A RBLR RWL4 M4A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD4A M4A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS4B RBLR RWL4 M4B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD4B M4B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS5A RBLR RWL5 M5A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD5A M5A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS5B RBLR RWL5 M5B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD5B M5B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS6A RBLR RWL6 M6A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD6A M6A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS6B RBLR RWL6 M6B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD6B M6B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS7A RBLR RWL7 M7A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD7A M7A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS7B RBLR RWL7 M7B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD7B M7B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS8A RBLR RWL8 M8A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD8A M8A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS8B RBLR RWL8 M8B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD8B M8B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS9A RBLR RWL9 M9A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD9A M9A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS9B RBLR RWL9 M9B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD9B M9B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS10A RBLR RWL10 M10A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD10A M10A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS10B RBLR RWL10 M10B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD10B M10B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS11A RBLR RWL11 M11A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD11A M11A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS11B RBLR RWL11 M11B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD11B M11B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS12A RBLR RWL12 M12A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD12A M12A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS12B RBLR RWL12 M12B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD12B M12B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS13A RBLR RWL13 M13A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD13A M13A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS13B RBLR RWL13 M13B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD13B M13B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS14A RBLR RWL14 M14A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD14A M14A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS14B RBLR RWL14 M14B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD14B M14B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS15A RBLR RWL15 M15A VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD15A M15A VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on
XS15B RBLR RWL15 M15B VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device
XD15B M15B VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate tied on

* bitline load and precharge
XLOAD RBLR VSS cparasitic c=36f $ own 50 um of wire plus the load that sets the 30% margin
XPRE1 RBLR PRE_N VDD VSS rf_precharge
XPRE2 RBLR PRE_N VDD VSS rf_precharge

* sense front end, as in rf_sense
XSP SOR RBLR VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ same trip point as the data columns
XSN SOR RBLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as rf_sense
XKP RBLR SOR VDD VDD sg13_lv_pmos w=0.15u l=0.50u $ same keeper, so both fight the same current

* done and strobe buffers
XBP RDB SOR VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ first buffer stage, two to one for equal edges
XBN RDB SOR VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ half the PMOS
XDP RDONE RDB VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ drives the controller input and a short wire
XDN RDONE RDB VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ half the PMOS
XTP STROBE RDB VDD VDD sg13_lv_pmos w=2.40u l=0.13u $ sixteen register clocks and 80 um of wire
XTN STROBE RDB VSS VSS sg13_lv_nmos w=1.20u l=0.13u $ half the PMOS
.ends rf_replica
