VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_tiehi 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3208 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.060 2.655 1.220 3.255 ;
        RECT 0.880 2.860 1.220 3.020 ;
        RECT 0.855 2.795 1.065 3.085 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
        RECT 0.220 2.675 0.380 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.220 0.000 0.380 1.090 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.060 0.830 1.220 1.090 ;
      RECT 1.060 0.880 1.220 1.410 ;
      RECT 0.640 1.250 1.220 1.410 ;
      RECT 0.640 1.200 0.800 1.460 ;
  END
END thx_tiehi

END LIBRARY
