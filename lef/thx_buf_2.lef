VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_buf_2 0 0 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.760 1.970 0.920 2.230 ;
        RECT 0.760 2.020 1.040 2.180 ;
        RECT 0.855 1.955 1.065 2.245 ;
        RECT 0.760 1.955 1.065 2.255 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6123 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.020 0.490 2.180 1.090 ;
        RECT 2.020 2.655 2.180 3.255 ;
        RECT 2.020 0.760 2.180 3.020 ;
        RECT 1.840 0.760 2.180 0.920 ;
        RECT 1.815 0.695 2.025 0.985 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
        RECT 1.180 2.675 1.340 3.780 ;
        RECT 2.860 2.675 3.020 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 1.180 0.000 1.340 1.090 ;
        RECT 2.860 0.000 3.020 1.090 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.340 0.490 0.500 1.090 ;
      RECT 0.340 2.655 0.500 3.255 ;
      RECT 0.340 0.760 0.500 3.020 ;
      RECT 0.340 1.600 1.760 1.760 ;
      RECT 1.600 1.550 1.760 1.810 ;
  END
END thx_buf_2

END LIBRARY
