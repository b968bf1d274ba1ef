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

* off read stacks
* Eight stacks a row, always off, load the bitline so that the replica switches after a drawn
* data column with room for mismatch and the setup of the output registers. They are devices
* so that the load follows the read stacks over process and temperature. Both devices of each
* stack are off, as in a cell storing 0, which leaks about a quarter of what a stack with its
* read device on would.
XOS0_0 RBLR VSS MO0_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD0_0 MO0_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS0_1 RBLR VSS MO0_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD0_1 MO0_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS0_2 RBLR VSS MO0_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD0_2 MO0_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS0_3 RBLR VSS MO0_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD0_3 MO0_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS0_4 RBLR VSS MO0_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD0_4 MO0_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS0_5 RBLR VSS MO0_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD0_5 MO0_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS0_6 RBLR VSS MO0_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD0_6 MO0_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS0_7 RBLR VSS MO0_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD0_7 MO0_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS1_0 RBLR VSS MO1_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD1_0 MO1_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS1_1 RBLR VSS MO1_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD1_1 MO1_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS1_2 RBLR VSS MO1_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD1_2 MO1_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS1_3 RBLR VSS MO1_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD1_3 MO1_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS1_4 RBLR VSS MO1_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD1_4 MO1_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS1_5 RBLR VSS MO1_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD1_5 MO1_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS1_6 RBLR VSS MO1_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD1_6 MO1_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS1_7 RBLR VSS MO1_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD1_7 MO1_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS2_0 RBLR VSS MO2_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD2_0 MO2_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS2_1 RBLR VSS MO2_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD2_1 MO2_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS2_2 RBLR VSS MO2_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD2_2 MO2_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS2_3 RBLR VSS MO2_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD2_3 MO2_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS2_4 RBLR VSS MO2_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD2_4 MO2_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS2_5 RBLR VSS MO2_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD2_5 MO2_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS2_6 RBLR VSS MO2_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD2_6 MO2_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS2_7 RBLR VSS MO2_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD2_7 MO2_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS3_0 RBLR VSS MO3_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD3_0 MO3_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS3_1 RBLR VSS MO3_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD3_1 MO3_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS3_2 RBLR VSS MO3_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD3_2 MO3_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS3_3 RBLR VSS MO3_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD3_3 MO3_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS3_4 RBLR VSS MO3_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD3_4 MO3_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS3_5 RBLR VSS MO3_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD3_5 MO3_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS3_6 RBLR VSS MO3_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD3_6 MO3_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS3_7 RBLR VSS MO3_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD3_7 MO3_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS4_0 RBLR VSS MO4_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD4_0 MO4_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS4_1 RBLR VSS MO4_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD4_1 MO4_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS4_2 RBLR VSS MO4_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD4_2 MO4_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS4_3 RBLR VSS MO4_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD4_3 MO4_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS4_4 RBLR VSS MO4_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD4_4 MO4_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS4_5 RBLR VSS MO4_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD4_5 MO4_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS4_6 RBLR VSS MO4_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD4_6 MO4_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS4_7 RBLR VSS MO4_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD4_7 MO4_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS5_0 RBLR VSS MO5_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD5_0 MO5_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS5_1 RBLR VSS MO5_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD5_1 MO5_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS5_2 RBLR VSS MO5_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD5_2 MO5_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS5_3 RBLR VSS MO5_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD5_3 MO5_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS5_4 RBLR VSS MO5_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD5_4 MO5_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS5_5 RBLR VSS MO5_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD5_5 MO5_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS5_6 RBLR VSS MO5_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD5_6 MO5_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS5_7 RBLR VSS MO5_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD5_7 MO5_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS6_0 RBLR VSS MO6_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD6_0 MO6_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS6_1 RBLR VSS MO6_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD6_1 MO6_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS6_2 RBLR VSS MO6_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD6_2 MO6_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS6_3 RBLR VSS MO6_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD6_3 MO6_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS6_4 RBLR VSS MO6_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD6_4 MO6_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS6_5 RBLR VSS MO6_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD6_5 MO6_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS6_6 RBLR VSS MO6_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD6_6 MO6_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS6_7 RBLR VSS MO6_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD6_7 MO6_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS7_0 RBLR VSS MO7_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD7_0 MO7_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS7_1 RBLR VSS MO7_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD7_1 MO7_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS7_2 RBLR VSS MO7_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD7_2 MO7_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS7_3 RBLR VSS MO7_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD7_3 MO7_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS7_4 RBLR VSS MO7_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD7_4 MO7_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS7_5 RBLR VSS MO7_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD7_5 MO7_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS7_6 RBLR VSS MO7_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD7_6 MO7_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS7_7 RBLR VSS MO7_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD7_7 MO7_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS8_0 RBLR VSS MO8_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD8_0 MO8_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS8_1 RBLR VSS MO8_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD8_1 MO8_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS8_2 RBLR VSS MO8_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD8_2 MO8_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS8_3 RBLR VSS MO8_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD8_3 MO8_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS8_4 RBLR VSS MO8_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD8_4 MO8_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS8_5 RBLR VSS MO8_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD8_5 MO8_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS8_6 RBLR VSS MO8_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD8_6 MO8_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS8_7 RBLR VSS MO8_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD8_7 MO8_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS9_0 RBLR VSS MO9_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD9_0 MO9_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS9_1 RBLR VSS MO9_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD9_1 MO9_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS9_2 RBLR VSS MO9_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD9_2 MO9_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS9_3 RBLR VSS MO9_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD9_3 MO9_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS9_4 RBLR VSS MO9_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD9_4 MO9_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS9_5 RBLR VSS MO9_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD9_5 MO9_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS9_6 RBLR VSS MO9_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD9_6 MO9_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS9_7 RBLR VSS MO9_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD9_7 MO9_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS10_0 RBLR VSS MO10_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD10_0 MO10_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS10_1 RBLR VSS MO10_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD10_1 MO10_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS10_2 RBLR VSS MO10_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD10_2 MO10_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS10_3 RBLR VSS MO10_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD10_3 MO10_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS10_4 RBLR VSS MO10_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD10_4 MO10_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS10_5 RBLR VSS MO10_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD10_5 MO10_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS10_6 RBLR VSS MO10_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD10_6 MO10_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS10_7 RBLR VSS MO10_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD10_7 MO10_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS11_0 RBLR VSS MO11_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD11_0 MO11_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS11_1 RBLR VSS MO11_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD11_1 MO11_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS11_2 RBLR VSS MO11_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD11_2 MO11_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS11_3 RBLR VSS MO11_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD11_3 MO11_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS11_4 RBLR VSS MO11_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD11_4 MO11_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS11_5 RBLR VSS MO11_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD11_5 MO11_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS11_6 RBLR VSS MO11_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD11_6 MO11_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS11_7 RBLR VSS MO11_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD11_7 MO11_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS12_0 RBLR VSS MO12_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD12_0 MO12_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS12_1 RBLR VSS MO12_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD12_1 MO12_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS12_2 RBLR VSS MO12_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD12_2 MO12_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS12_3 RBLR VSS MO12_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD12_3 MO12_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS12_4 RBLR VSS MO12_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD12_4 MO12_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS12_5 RBLR VSS MO12_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD12_5 MO12_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS12_6 RBLR VSS MO12_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD12_6 MO12_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS12_7 RBLR VSS MO12_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD12_7 MO12_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS13_0 RBLR VSS MO13_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD13_0 MO13_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS13_1 RBLR VSS MO13_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD13_1 MO13_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS13_2 RBLR VSS MO13_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD13_2 MO13_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS13_3 RBLR VSS MO13_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD13_3 MO13_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS13_4 RBLR VSS MO13_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD13_4 MO13_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS13_5 RBLR VSS MO13_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD13_5 MO13_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS13_6 RBLR VSS MO13_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD13_6 MO13_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS13_7 RBLR VSS MO13_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD13_7 MO13_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS14_0 RBLR VSS MO14_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD14_0 MO14_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS14_1 RBLR VSS MO14_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD14_1 MO14_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS14_2 RBLR VSS MO14_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD14_2 MO14_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS14_3 RBLR VSS MO14_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD14_3 MO14_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS14_4 RBLR VSS MO14_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD14_4 MO14_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS14_5 RBLR VSS MO14_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD14_5 MO14_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS14_6 RBLR VSS MO14_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD14_6 MO14_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS14_7 RBLR VSS MO14_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD14_7 MO14_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS15_0 RBLR VSS MO15_0 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD15_0 MO15_0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS15_1 RBLR VSS MO15_1 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD15_1 MO15_1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS15_2 RBLR VSS MO15_2 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD15_2 MO15_2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS15_3 RBLR VSS MO15_3 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD15_3 MO15_3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS15_4 RBLR VSS MO15_4 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD15_4 MO15_4 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS15_5 RBLR VSS MO15_5 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD15_5 MO15_5 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS15_6 RBLR VSS MO15_6 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD15_6 MO15_6 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0
XOS15_7 RBLR VSS MO15_7 VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read select device, gate off
XOD15_7 MO15_7 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ same as the cell read device, gate off as under a stored 0

* bitline wire and precharge
XWIRE RBLR VSS cparasitic c=16f $ 50 um of bitline, as extracted from the drawn data column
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
