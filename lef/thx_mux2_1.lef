VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_mux2_1 0 0 ;
  SIZE 5.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.380 2.160 2.540 2.420 ;
        RECT 2.380 2.020 2.540 2.370 ;
        RECT 2.320 2.020 2.540 2.180 ;
        RECT 2.295 1.955 2.505 2.245 ;
        RECT 3.255 0.695 3.465 0.985 ;
        RECT 3.220 0.760 3.440 0.920 ;
        RECT 3.220 0.760 3.380 1.410 ;
        RECT 3.220 1.200 3.380 1.460 ;
        RECT 3.220 1.180 3.440 1.340 ;
        RECT 3.255 1.115 3.465 1.405 ;
        RECT 3.255 0.985 3.465 1.115 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.380 1.200 2.540 1.460 ;
        RECT 2.320 1.250 2.540 1.410 ;
        RECT 2.320 1.180 2.480 1.410 ;
        RECT 2.295 1.115 2.505 1.405 ;
        RECT 3.255 1.955 3.465 2.245 ;
        RECT 3.220 2.020 3.440 2.180 ;
        RECT 3.220 2.020 3.380 2.370 ;
        RECT 3.220 2.160 3.380 2.420 ;
        RECT 3.220 2.210 3.440 2.370 ;
        RECT 3.280 2.210 3.440 2.600 ;
        RECT 3.255 2.375 3.465 2.665 ;
        RECT 3.255 2.245 3.465 2.375 ;
        RECT 2.295 1.115 2.540 1.485 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.4130 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.540 2.160 1.700 2.420 ;
        RECT 1.540 2.210 2.000 2.370 ;
        RECT 1.840 2.210 2.000 2.600 ;
        RECT 1.840 2.440 2.120 2.600 ;
        RECT 1.960 2.440 2.120 3.020 ;
        RECT 1.960 2.860 2.480 3.020 ;
        RECT 2.295 2.795 2.505 3.085 ;
        RECT 3.735 2.795 3.945 3.085 ;
        RECT 3.760 2.210 3.920 3.020 ;
        RECT 3.760 2.210 5.060 2.370 ;
        RECT 4.900 2.160 5.060 2.420 ;
        RECT 1.815 2.375 2.025 2.665 ;
        RECT 1.700 2.210 1.840 2.420 ;
        RECT 1.690 2.260 1.850 2.600 ;
        RECT 1.700 2.160 1.815 2.420 ;
        RECT 1.960 2.370 2.120 2.440 ;
        RECT 2.120 2.795 2.295 3.020 ;
        RECT 1.865 2.650 2.280 2.810 ;
        RECT 2.280 2.650 2.295 2.810 ;
        RECT 1.690 2.545 2.025 2.705 ;
        RECT 1.540 2.420 1.700 2.545 ;
        RECT 1.690 2.705 2.025 2.860 ;
        RECT 1.990 2.545 2.155 2.955 ;
        RECT 1.990 2.370 2.155 2.545 ;
        RECT 1.540 2.545 1.700 2.705 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5416 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 0.490 0.440 1.090 ;
        RECT 0.280 2.655 0.440 3.255 ;
        RECT 0.280 0.760 0.440 3.020 ;
        RECT 0.280 0.760 0.560 0.920 ;
        RECT 0.375 0.695 0.585 0.985 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
        RECT 1.120 2.675 1.280 3.780 ;
        RECT 4.480 2.675 4.640 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
        RECT 1.120 0.000 1.280 1.090 ;
        RECT 4.480 0.000 4.640 1.090 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.800 0.490 2.960 1.090 ;
      RECT 5.320 0.490 5.480 1.090 ;
      RECT 2.800 2.655 2.960 3.255 ;
      RECT 5.320 2.655 5.480 3.255 ;
      RECT 5.320 0.760 5.480 3.020 ;
      RECT 4.060 1.600 5.480 1.760 ;
      RECT 4.060 1.550 4.220 1.810 ;
      RECT 2.800 0.760 2.960 3.020 ;
      RECT 1.840 0.760 2.960 0.920 ;
      RECT 1.840 0.760 2.000 1.410 ;
      RECT 1.540 1.250 2.000 1.410 ;
      RECT 1.540 1.250 1.700 1.760 ;
      RECT 0.700 1.600 1.700 1.760 ;
      RECT 0.700 1.550 0.860 1.810 ;
    LAYER Metal2 ;
      RECT 2.255 2.000 2.545 2.200 ;
      RECT 1.820 2.000 2.500 2.200 ;
      RECT 1.820 0.320 2.020 2.200 ;
      RECT 1.820 0.320 2.980 0.520 ;
      RECT 2.780 0.320 2.980 0.940 ;
      RECT 2.780 0.740 3.460 0.940 ;
      RECT 3.215 0.740 3.505 0.940 ;
      RECT 2.255 1.160 2.545 1.360 ;
      RECT 2.300 1.160 2.500 1.780 ;
      RECT 2.300 1.580 2.980 1.780 ;
      RECT 2.780 1.580 2.980 2.200 ;
      RECT 2.780 2.000 3.460 2.200 ;
      RECT 3.215 2.000 3.505 2.200 ;
      RECT 2.255 2.840 2.545 3.040 ;
      RECT 2.300 2.840 3.940 3.040 ;
      RECT 3.695 2.840 3.985 3.040 ;
  END
END thx_mux2_1

END LIBRARY
