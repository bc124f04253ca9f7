VERSION 5.7 ;

MACRO jv_open_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A

MACRO jv_next_1
  CLASS CORE ;
  PIN B
    DIRECTION INPUT ;
  END B
END jv_next_1

END LIBRARY
