* a coefficient that is not a number
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_pmos_delvto_mm  = 2.2mV
