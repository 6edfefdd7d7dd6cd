MACRO rbuf
  SIZE 0.960 BY 3.780 ;
END rbuf
