# Single-height test cell of 70 sites (33.600 um) for the platform checks' tests, not a library cell
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO thx_testrow
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 33.600 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 33.600 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 33.600 0.220 ;
    END
  END VSS
END thx_testrow
END LIBRARY
