VERSION 5.8 ;
MACRO aon_buf_x2
  CLASS CORE ;
  SIZE 5.76 BY 7.56 ;
END aon_buf_x2
MACRO iso_and_x1
  CLASS CORE ;
  SIZE 2.88 BY 3.78 ;
END iso_and_x1
END LIBRARY
