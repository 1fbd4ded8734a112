VERSION 5.8 ;
MACRO char_rc_buf
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END char_rc_buf
END LIBRARY
