* rf_wdriver: write bitline driver pair, both bitlines at VDD when idle
.subckt rf_wdriver D WE WBL WBLB VDD VSS
* input inverters
XWEP WEB WE VDD VDD sg13_lv_pmos w=0.30u l=0.13u $ local inverter, drives two NOR inputs
XWEN WEB WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ half the PMOS
XDP DB D VDD VDD sg13_lv_pmos w=0.30u l=0.13u $ local inverter, drives two NOR inputs
XDN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ half the PMOS

* pull WBLB low when WE and D
XAP1 AMID WEB VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ series pair, twice the inverter PMOS
XAP2 PULLB DB AMID VDD sg13_lv_pmos w=0.60u l=0.13u $ same as XAP1
XAN1 PULLB WEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, parallel pull-downs
XAN2 PULLB DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XAN1

* pull WBL low when WE and not D
XBP1 BMID WEB VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ series pair, twice the inverter PMOS
XBP2 PULL D BMID VDD sg13_lv_pmos w=0.60u l=0.13u $ same as XBP1
XBN1 PULL WEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, parallel pull-downs
XBN2 PULL D VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XBN1

* bitline drivers
XWBLBP WBLB PULLB VDD VDD sg13_lv_pmos w=0.80u l=0.13u $ returns 20 fF to VDD before the next write
XWBLBN WBLB PULLB VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ overpowers a pull-up through the pass gate with margin at ss
XWBLP WBL PULL VDD VDD sg13_lv_pmos w=0.80u l=0.13u $ same as XWBLBP
XWBLN WBL PULL VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ same as XWBLBN
.ends rf_wdriver
