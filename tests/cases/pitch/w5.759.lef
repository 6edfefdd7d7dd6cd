VERSION 5.7 ;
MACRO ppdec_tg
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.759 BY 3.780 ;
  SITE CoreSite ;
END ppdec_tg
END LIBRARY
