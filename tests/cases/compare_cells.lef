# Test abstracts for the kit comparison: sizes only
VERSION 5.8 ;
MACRO aon_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SITE CoreSite ;
END aon_buf_x2
MACRO iso_and_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END iso_and_x1
MACRO rdffr_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 13.44 BY 7.56 ;
  SITE CoreSite_2h ;
END rdffr_x1
END LIBRARY
