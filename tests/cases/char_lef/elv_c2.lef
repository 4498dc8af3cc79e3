MACRO elv_c2
  CLASS CORE ;
  SIZE 4.32 BY 3.78 ;
  SITE CoreSite ;
END elv_c2
