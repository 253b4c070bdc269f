VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_dff_1 0 0 ;
  SIZE 14.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.660 1.970 1.820 2.230 ;
        RECT 1.360 2.020 1.820 2.180 ;
        RECT 1.335 1.955 1.545 2.245 ;
        RECT 1.545 1.970 1.660 2.230 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.820 1.550 0.980 1.810 ;
        RECT 0.820 1.600 1.040 1.760 ;
        RECT 0.855 1.535 1.065 1.825 ;
        RECT 0.820 1.535 1.065 1.905 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5416 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.840 0.490 14.000 1.090 ;
        RECT 13.840 2.655 14.000 3.255 ;
        RECT 13.840 0.830 14.000 2.840 ;
        RECT 13.815 0.695 14.025 0.985 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 14.400 4.000 ;
        RECT 1.240 2.560 1.400 3.780 ;
        RECT 2.920 2.630 3.080 3.780 ;
        RECT 7.960 2.560 8.120 3.780 ;
        RECT 9.640 2.560 9.800 3.780 ;
        RECT 13.000 2.630 13.160 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.400 0.220 ;
        RECT 1.240 0.000 1.400 0.990 ;
        RECT 2.920 0.000 3.080 1.040 ;
        RECT 7.120 0.000 7.280 0.990 ;
        RECT 10.480 0.000 10.640 0.990 ;
        RECT 13.000 0.000 13.160 1.040 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.490 0.560 1.090 ;
      RECT 2.080 0.730 2.240 0.990 ;
      RECT 4.600 0.780 4.760 1.040 ;
      RECT 5.440 0.730 5.600 0.990 ;
      RECT 6.280 0.730 6.440 0.990 ;
      RECT 7.960 0.730 8.120 0.990 ;
      RECT 8.800 0.780 8.960 1.040 ;
      RECT 9.640 0.780 9.800 1.040 ;
      RECT 11.320 0.730 11.480 0.990 ;
      RECT 12.160 0.780 12.320 1.040 ;
      RECT 0.400 2.655 0.560 3.255 ;
      RECT 2.080 2.560 2.240 3.160 ;
      RECT 4.600 2.630 4.760 2.890 ;
      RECT 5.440 2.560 5.600 3.160 ;
      RECT 6.280 2.560 6.440 3.160 ;
      RECT 7.120 2.560 7.280 3.160 ;
      RECT 8.800 2.560 8.960 3.160 ;
      RECT 10.480 2.560 10.640 3.160 ;
      RECT 11.320 2.630 11.480 2.890 ;
      RECT 2.080 0.830 2.240 2.840 ;
      RECT 2.080 1.600 3.920 1.760 ;
      RECT 3.760 1.600 3.920 2.180 ;
      RECT 3.760 2.020 4.340 2.180 ;
      RECT 4.180 2.020 4.340 2.370 ;
      RECT 4.180 2.160 4.340 2.420 ;
      RECT 4.180 2.020 4.760 2.180 ;
      RECT 4.600 1.600 4.760 2.180 ;
      RECT 4.600 1.600 5.180 1.760 ;
      RECT 5.020 1.250 5.180 1.760 ;
      RECT 5.020 1.200 5.180 1.460 ;
      RECT 6.160 1.200 6.320 1.460 ;
      RECT 6.160 1.250 6.860 1.410 ;
      RECT 6.700 1.200 6.860 1.460 ;
      RECT 6.640 1.180 6.800 1.410 ;
      RECT 6.615 1.115 6.825 1.405 ;
      RECT 9.015 1.535 9.225 1.825 ;
      RECT 9.040 1.600 9.380 1.760 ;
      RECT 9.220 1.550 9.380 1.810 ;
      RECT 6.160 0.760 6.440 0.920 ;
      RECT 6.135 0.695 6.345 0.985 ;
      RECT 8.055 1.535 8.265 1.825 ;
      RECT 8.080 1.600 8.720 1.760 ;
      RECT 8.560 1.600 8.720 2.600 ;
      RECT 8.560 2.440 8.960 2.600 ;
      RECT 8.800 2.440 8.960 2.840 ;
      RECT 4.215 1.115 4.425 1.405 ;
      RECT 4.180 1.180 4.400 1.340 ;
      RECT 4.180 1.180 4.340 1.410 ;
      RECT 4.180 1.200 4.340 1.460 ;
      RECT 5.175 1.955 5.385 2.245 ;
      RECT 5.020 2.020 5.360 2.180 ;
      RECT 5.020 1.970 5.180 2.230 ;
      RECT 8.380 1.250 8.540 1.760 ;
      RECT 8.380 1.200 8.540 1.460 ;
      RECT 8.800 2.860 9.200 3.020 ;
      RECT 9.015 2.795 9.225 3.085 ;
      RECT 11.895 2.795 12.105 3.085 ;
      RECT 11.920 2.680 12.080 3.020 ;
      RECT 11.740 2.680 12.080 2.840 ;
      RECT 11.740 2.210 11.900 2.840 ;
      RECT 11.740 2.160 11.900 2.420 ;
      RECT 0.375 0.695 0.585 0.985 ;
      RECT 5.175 0.695 5.385 0.985 ;
      RECT 5.200 0.760 5.600 0.920 ;
      RECT 0.400 0.830 0.560 2.840 ;
      RECT 5.440 0.830 5.600 1.760 ;
      RECT 5.440 1.600 5.840 1.760 ;
      RECT 5.680 1.600 5.840 2.600 ;
      RECT 5.440 2.440 5.840 2.600 ;
      RECT 5.440 2.440 5.600 2.840 ;
      RECT 3.760 0.760 4.760 0.920 ;
      RECT 3.760 0.760 3.920 1.340 ;
      RECT 3.280 1.180 3.920 1.340 ;
      RECT 3.255 1.115 3.465 1.405 ;
      RECT 4.695 2.375 4.905 2.665 ;
      RECT 4.600 2.440 4.880 2.600 ;
      RECT 4.600 2.440 4.760 2.840 ;
      RECT 7.575 1.955 7.785 2.245 ;
      RECT 7.540 2.020 7.760 2.180 ;
      RECT 7.540 1.970 7.700 2.230 ;
      RECT 7.540 0.830 8.120 0.990 ;
      RECT 7.540 0.830 7.700 1.760 ;
      RECT 7.120 1.600 7.700 1.760 ;
      RECT 7.120 1.600 7.280 2.840 ;
      RECT 7.095 2.795 7.305 3.085 ;
      RECT 3.735 2.795 3.945 3.085 ;
      RECT 3.760 2.440 3.920 3.020 ;
      RECT 3.340 2.440 3.920 2.600 ;
      RECT 3.340 2.210 3.500 2.600 ;
      RECT 3.340 2.160 3.500 2.420 ;
      RECT 8.560 0.760 8.960 0.920 ;
      RECT 8.535 0.695 8.745 0.985 ;
      RECT 6.615 2.375 6.825 2.665 ;
      RECT 6.640 2.440 6.800 2.840 ;
      RECT 6.280 2.680 6.800 2.840 ;
      RECT 10.935 2.795 11.145 3.085 ;
      RECT 10.960 2.780 11.120 3.020 ;
      RECT 10.960 2.780 11.480 2.940 ;
      RECT 9.975 1.955 10.185 2.245 ;
      RECT 10.000 2.020 10.220 2.180 ;
      RECT 10.060 2.020 10.220 2.370 ;
      RECT 10.060 2.160 10.220 2.420 ;
      RECT 10.060 1.250 10.220 2.180 ;
      RECT 10.060 1.250 11.060 1.410 ;
      RECT 10.900 1.200 11.060 1.460 ;
      RECT 11.320 0.830 11.480 2.180 ;
      RECT 10.900 2.020 11.480 2.180 ;
      RECT 10.900 2.020 11.060 2.600 ;
      RECT 10.480 2.440 11.060 2.600 ;
      RECT 10.480 2.440 10.640 2.840 ;
      RECT 11.320 1.250 12.740 1.410 ;
      RECT 12.580 1.200 12.740 1.460 ;
      RECT 12.580 1.250 13.580 1.410 ;
      RECT 13.420 1.200 13.580 1.460 ;
      RECT 9.640 0.760 10.160 0.920 ;
      RECT 9.975 0.695 10.185 0.985 ;
      RECT 11.895 0.695 12.105 0.985 ;
      RECT 11.920 0.760 12.320 0.920 ;
      RECT 5.385 0.730 5.440 0.985 ;
      RECT 8.745 0.780 8.800 0.985 ;
      RECT 9.800 0.780 9.975 0.985 ;
      RECT 12.105 0.780 12.160 0.985 ;
      RECT 5.600 2.560 5.680 3.160 ;
      RECT 6.440 2.375 6.615 2.665 ;
      RECT 8.720 2.560 8.800 3.160 ;
      RECT 8.960 2.795 9.015 3.085 ;
      RECT 8.265 1.535 8.380 1.760 ;
      RECT 8.240 1.300 8.405 1.695 ;
      RECT 8.380 1.450 8.720 1.610 ;
      RECT 5.385 0.695 5.440 0.985 ;
      RECT 6.615 2.665 6.800 2.680 ;
      RECT 6.440 2.665 6.615 2.680 ;
      RECT 8.405 1.300 8.560 1.695 ;
      RECT 6.135 0.695 6.440 0.995 ;
      RECT 4.180 1.115 4.425 1.485 ;
      RECT 7.540 1.955 7.785 2.325 ;
    LAYER Metal2 ;
      RECT 6.575 1.160 6.865 1.360 ;
      RECT 6.620 1.160 8.260 1.360 ;
      RECT 8.060 0.320 8.260 1.360 ;
      RECT 8.060 0.320 9.220 0.520 ;
      RECT 9.020 0.320 9.220 1.780 ;
      RECT 8.975 1.580 9.265 1.780 ;
      RECT 6.095 0.740 6.385 0.940 ;
      RECT 6.140 0.740 6.340 1.780 ;
      RECT 6.140 1.580 8.260 1.780 ;
      RECT 8.015 1.580 8.305 1.780 ;
      RECT 5.180 1.580 6.340 1.780 ;
      RECT 5.180 1.580 5.380 2.200 ;
      RECT 4.220 2.000 5.380 2.200 ;
      RECT 4.220 1.160 4.420 2.200 ;
      RECT 4.175 1.160 4.465 1.360 ;
      RECT 5.135 2.000 5.425 2.200 ;
      RECT 8.975 2.840 9.265 3.040 ;
      RECT 9.020 2.840 10.660 3.040 ;
      RECT 10.460 2.840 10.660 3.460 ;
      RECT 10.460 3.260 11.620 3.460 ;
      RECT 11.420 2.840 11.620 3.460 ;
      RECT 11.420 2.840 12.100 3.040 ;
      RECT 11.855 2.840 12.145 3.040 ;
      RECT 0.335 0.740 0.625 0.940 ;
      RECT 0.380 0.740 5.380 0.940 ;
      RECT 5.135 0.740 5.425 0.940 ;
      RECT 3.215 1.160 3.505 1.360 ;
      RECT 3.260 1.160 3.460 2.620 ;
      RECT 3.260 2.420 4.900 2.620 ;
      RECT 4.655 2.420 4.945 2.620 ;
      RECT 4.700 2.420 6.340 2.620 ;
      RECT 6.140 2.000 6.340 2.620 ;
      RECT 6.140 2.000 7.780 2.200 ;
      RECT 7.535 2.000 7.825 2.200 ;
      RECT 7.055 2.840 7.345 3.040 ;
      RECT 3.740 2.840 7.300 3.040 ;
      RECT 3.695 2.840 3.985 3.040 ;
      RECT 8.495 0.740 8.785 0.940 ;
      RECT 8.540 0.740 8.740 2.620 ;
      RECT 6.620 2.420 8.740 2.620 ;
      RECT 6.575 2.420 6.865 2.620 ;
      RECT 8.540 2.420 11.140 2.620 ;
      RECT 10.940 2.420 11.140 3.040 ;
      RECT 10.895 2.840 11.185 3.040 ;
      RECT 9.980 2.000 10.180 2.620 ;
      RECT 9.935 2.000 10.225 2.200 ;
      RECT 9.935 0.740 10.225 0.940 ;
      RECT 9.980 0.740 12.100 0.940 ;
      RECT 11.855 0.740 12.145 0.940 ;
  END
END thx_dff_1

END LIBRARY
