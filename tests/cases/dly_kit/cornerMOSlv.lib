* corner factors of the hand check's test kit
.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0
  .param sg13g2_lv_nmos_toxovo = 1.0
  .param sg13g2_lv_nmos_cjorbot= 1.0
  .param sg13g2_lv_pmos_toxo   = 1.0
  .param sg13g2_lv_pmos_toxovo = 1.0
  .param sg13g2_lv_pmos_cjorbot= 1.0
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 2.0
  .param sg13g2_lv_nmos_toxovo = 1.0
  .param sg13g2_lv_nmos_cjorbot= 1.0
  .param sg13g2_lv_pmos_toxo   = 2.0
  .param sg13g2_lv_pmos_toxovo = 1.0
  .param sg13g2_lv_pmos_cjorbot= 1.0
.ENDL mos_ss
