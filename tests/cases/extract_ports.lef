VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jv_one_10
  CLASS CORE ;
  SIZE 1.92 BY 3.33 ;
  PIN Q
    DIRECTION OUTPUT ;
  END Q
END jv_one_10

MACRO jv_one_1
  CLASS CORE ;
  SIZE 1.44 BY 3.33 ;
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 1.0 0.5 1.3 2.8 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.1 1.2 0.5 1.6 ;
    END
  END A
  PIN VPWR
    USE POWER ;
  END VPWR
  PIN VGND
    USE GROUND ;
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.0 0.0 1.44 0.17 ;
  END
END jv_one_1

MACRO jv_bare_1
  CLASS CORE ;
  SIZE 0.48 BY 3.33 ;
  OBS
    LAYER li1 ;
      RECT 0.0 0.0 0.48 3.33 ;
  END
END jv_bare_1

END LIBRARY
