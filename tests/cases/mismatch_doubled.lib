* coefficients at twice the kit values
.param sg13g2_lv_nmos_delvto_mm  = 0.0078
.param sg13g2_lv_pmos_delvto_mm  = 0.0044
