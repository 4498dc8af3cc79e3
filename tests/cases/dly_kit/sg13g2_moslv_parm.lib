* model cards of the hand check's test kit, round numbers in the kit's form
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  '3.45306e-09*sg13g2_lv_nmos_toxo'       epsroxo       =  3.9
+ toxovo        =  '3.45306e-09*sg13g2_lv_nmos_toxovo'     lov           =  '2e-08 -((1-pre_layout)*1e-08 )'
+ cjorbot       =  '0.001*sg13g2_lv_nmos_cjorbot'
+ cjorsti       =  1e-10                       cjorgat       =  2e-10
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '3.45306e-09*sg13g2_lv_pmos_toxo'       epsroxo       =  3.9
+ toxovo        =  '3.45306e-09*sg13g2_lv_pmos_toxovo'     lov           =  '2e-08 -((1-pre_layout)*1e-08 )'
+ cjorbot       =  '0.001*sg13g2_lv_pmos_cjorbot'
+ cjorsti       =  1e-10                       cjorgat       =  2e-10
.model nmoscl_psp psp103va                     type          =  +1
+ toxo          =  1
