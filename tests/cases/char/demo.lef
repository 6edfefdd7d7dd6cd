VERSION 5.7 ;
MACRO demo
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
END demo
MACRO demotap
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SITE CoreSite ;
END demotap
END LIBRARY
