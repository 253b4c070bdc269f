VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_tielo 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2208 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.060 0.490 1.220 1.090 ;
        RECT 0.880 0.760 1.220 0.920 ;
        RECT 0.855 0.695 1.065 0.985 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
        RECT 0.220 2.530 0.380 3.780 ;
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
      RECT 1.060 2.530 1.220 2.790 ;
      RECT 1.060 2.440 1.220 2.740 ;
      RECT 0.880 2.440 1.220 2.600 ;
      RECT 0.880 2.210 1.040 2.600 ;
      RECT 0.640 2.210 1.040 2.370 ;
      RECT 0.640 2.160 0.800 2.420 ;
      RECT 1.040 2.530 1.060 2.790 ;
      RECT 0.880 2.370 1.220 2.530 ;
      RECT 0.880 2.325 1.220 2.485 ;
      RECT 0.760 2.260 0.920 2.600 ;
      RECT 0.920 2.530 1.060 2.790 ;
      RECT 0.780 2.260 0.940 2.690 ;
  END
END thx_tielo

END LIBRARY
