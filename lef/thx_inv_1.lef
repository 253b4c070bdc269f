VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_inv_1 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 1.550 0.800 1.810 ;
        RECT 0.400 1.600 0.800 1.760 ;
        RECT 0.375 1.535 0.585 1.825 ;
        RECT 0.585 1.550 0.640 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5416 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.060 0.490 1.220 1.090 ;
        RECT 1.060 2.655 1.220 3.255 ;
        RECT 1.060 0.760 1.220 3.020 ;
        RECT 0.880 0.760 1.220 0.920 ;
        RECT 0.855 0.695 1.065 0.985 ;
    END
  END Y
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
END thx_inv_1

END LIBRARY
