VERSION 5.8 ;
MACRO char_rc_pair
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN X
    DIRECTION OUTPUT ;
  END X
  PIN XB
    DIRECTION OUTPUT ;
  END XB
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END char_rc_pair
END LIBRARY
