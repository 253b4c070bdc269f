VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_inv_4 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.8260 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.500 1.970 2.660 2.230 ;
        RECT 2.500 2.020 3.500 2.180 ;
        RECT 3.340 1.970 3.500 2.230 ;
        RECT 2.775 1.955 2.985 2.245 ;
        RECT 2.660 1.970 2.775 2.230 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.6956 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 0.490 0.560 1.090 ;
        RECT 2.080 0.490 2.240 1.090 ;
        RECT 3.760 0.490 3.920 1.090 ;
        RECT 0.400 2.655 0.560 3.255 ;
        RECT 2.080 2.655 2.240 3.255 ;
        RECT 3.760 2.655 3.920 3.255 ;
        RECT 0.400 0.760 1.040 0.920 ;
        RECT 0.880 0.760 1.040 1.760 ;
        RECT 0.880 1.600 1.820 1.760 ;
        RECT 1.660 1.180 1.820 1.760 ;
        RECT 1.660 1.180 2.240 1.340 ;
        RECT 2.080 0.760 2.240 1.340 ;
        RECT 2.080 1.180 2.660 1.340 ;
        RECT 2.500 1.180 2.660 1.760 ;
        RECT 2.500 1.600 3.500 1.760 ;
        RECT 3.340 0.760 3.500 1.760 ;
        RECT 3.340 0.760 3.920 0.920 ;
        RECT 0.820 1.600 1.040 1.760 ;
        RECT 0.820 1.600 0.980 2.600 ;
        RECT 0.400 2.440 0.980 2.600 ;
        RECT 0.400 2.440 0.560 3.020 ;
        RECT 1.660 1.600 2.000 1.760 ;
        RECT 1.840 1.600 2.000 2.600 ;
        RECT 1.840 2.440 2.240 2.600 ;
        RECT 2.080 2.440 2.240 3.020 ;
        RECT 3.340 1.600 3.920 1.760 ;
        RECT 3.760 1.600 3.920 3.020 ;
        RECT 0.375 0.695 0.585 0.985 ;
        RECT 1.960 2.440 2.120 2.815 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 1.240 2.675 1.400 3.780 ;
        RECT 2.920 2.675 3.080 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 1.240 0.000 1.400 1.090 ;
        RECT 2.920 0.000 3.080 1.090 ;
    END
  END VSS
END thx_inv_4

END LIBRARY
