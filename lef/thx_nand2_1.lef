VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_nand2_1 0 0 ;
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
        RECT 1.540 1.970 1.700 2.230 ;
        RECT 1.360 2.020 1.700 2.180 ;
        RECT 1.335 1.955 1.545 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.700 1.550 0.860 1.810 ;
        RECT 0.700 1.600 1.040 1.760 ;
        RECT 0.855 1.535 1.065 1.825 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8625 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.960 0.490 2.120 1.090 ;
        RECT 0.280 2.655 0.440 3.255 ;
        RECT 1.960 2.655 2.120 3.255 ;
        RECT 1.960 0.760 2.120 2.600 ;
        RECT 1.840 2.440 2.120 2.600 ;
        RECT 1.840 2.440 2.000 3.020 ;
        RECT 1.815 2.795 2.025 3.085 ;
        RECT 0.375 2.795 0.585 3.085 ;
        RECT 0.280 2.860 0.560 3.020 ;
        RECT 1.840 2.860 2.120 3.020 ;
        RECT 1.815 2.375 2.025 2.665 ;
        RECT 1.960 2.600 2.120 2.655 ;
        RECT 1.815 2.665 2.025 2.795 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
        RECT 1.120 2.675 1.280 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 0.280 0.000 0.440 1.090 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 1.775 2.840 2.065 3.040 ;
      RECT 0.380 2.840 2.020 3.040 ;
      RECT 0.335 2.840 0.625 3.040 ;
  END
END thx_nand2_1

END LIBRARY
