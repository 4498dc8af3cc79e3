MACRO elv_dly_l1
  CLASS CORE ;
  SIZE 3.36 BY 3.78 ;
  SITE CoreSite ;
END elv_dly_l1
