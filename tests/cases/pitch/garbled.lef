VERSION 5.7 ;
MACRO ppdec_tg
  CLASS CORE ;
  SIZE wide BY 3.780 ;
END ppdec_tg
END LIBRARY
