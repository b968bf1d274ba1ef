* rf_header: PMOS header from VDD to one switched rail
.subckt rf_header VDD VSW ON_WEAK_N ON_STRONG_N
XW VSW ON_WEAK_N VDD VDD sg13_lv_pmos w=1.00u l=0.20u $ charges the rail and its decoupling first, 84 uA at ss, -20 C, so the wake draws little from VDD
XS VSW ON_STRONG_N VDD VDD sg13_lv_pmos w=10.0u l=0.20u $ 350 ohm at ss, -20 C; 0.20 um long for a quarter of the 0.13 um off current, 10 nA asleep at ff, 85 C
.ends rf_header
