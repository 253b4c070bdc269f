# Tap test cell of 3 sites (1.440 um) for the platform checks' tests, not a library cell
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_testtap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN thx_testtap 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
        RECT 0.400 2.675 0.560 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.400 0.000 0.560 1.025 ;
    END
  END VSS
END thx_testtap

END LIBRARY
