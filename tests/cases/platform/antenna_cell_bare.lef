# Single-height test cell without antenna areas for the antenna check's tests, not a library cell
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO thx_testgate
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.955 0.585 2.245 ;
    END
  END A
END thx_testgate
END LIBRARY
