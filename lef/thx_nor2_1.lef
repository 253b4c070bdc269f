VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_nor2_1 0 0 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.700 1.970 0.860 2.230 ;
        RECT 0.700 2.020 1.040 2.180 ;
        RECT 0.855 1.955 1.065 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.540 1.970 1.700 2.230 ;
        RECT 1.540 2.020 2.000 2.180 ;
        RECT 1.815 1.955 2.025 2.245 ;
        RECT 1.700 1.970 1.815 2.230 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7624 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 0.490 0.440 1.090 ;
        RECT 1.960 0.490 2.120 1.090 ;
        RECT 0.280 2.655 0.440 3.255 ;
        RECT 0.280 0.760 0.860 0.920 ;
        RECT 0.700 0.760 0.860 1.760 ;
        RECT 0.700 1.600 1.700 1.760 ;
        RECT 1.540 1.180 1.700 1.760 ;
        RECT 1.540 1.180 2.120 1.340 ;
        RECT 1.960 0.760 2.120 1.340 ;
        RECT 0.280 1.600 0.860 1.760 ;
        RECT 0.280 1.600 0.440 3.020 ;
        RECT 0.375 0.695 0.585 0.985 ;
        RECT 0.585 0.760 0.700 0.985 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
        RECT 1.960 2.675 2.120 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 1.120 0.000 1.280 1.090 ;
    END
  END VSS
END thx_nor2_1

END LIBRARY
