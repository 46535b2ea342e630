* a model section with two oxide thicknesses, which the study must refuse
.model sg13g2_hv_nmos_psp psp103va type = +1
+ toxo = '7.4256e-09*sg13g2_hv_nmos_toxo'
+ toxo = '7.0e-09*sg13g2_hv_nmos_toxo'
.model sg13g2_hv_nmos_psp_rf pspnqs103va type = +1
