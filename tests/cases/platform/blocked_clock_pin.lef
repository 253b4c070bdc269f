# ---------------------------------------------------------------------------
# blocked_clock_pin.lef
# thx_dff_1 of seed 4, written by thxgen of commit 0d33792
# ---------------------------------------------------------------------------
# The placement leaves CLK between Metal2 wires of the cell, where the
# detailed router finds no access point in any orientation.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_dff_1 0 0 ;
  SIZE 13.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE thx_core ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.640 2.160 6.800 2.420 ;
        RECT 6.640 2.020 6.800 2.370 ;
        RECT 6.615 1.955 6.825 2.245 ;
        RECT 6.615 1.955 6.825 2.420 ;
    END
  END CLK
  PIN D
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
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5416 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.260 0.490 11.420 1.090 ;
        RECT 11.260 2.655 11.420 3.255 ;
        RECT 11.260 0.830 11.420 2.840 ;
        RECT 11.260 0.760 11.600 0.920 ;
        RECT 11.415 0.695 11.625 0.985 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.440 4.000 ;
        RECT 1.180 2.560 1.340 3.780 ;
        RECT 2.860 2.630 3.020 3.780 ;
        RECT 7.060 2.560 7.220 3.780 ;
        RECT 10.420 2.630 10.580 3.780 ;
        RECT 12.100 2.560 12.260 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.440 0.220 ;
        RECT 0.340 0.000 0.500 1.090 ;
        RECT 3.700 0.000 3.860 1.040 ;
        RECT 5.380 0.000 5.540 0.990 ;
        RECT 7.060 0.000 7.220 0.990 ;
        RECT 10.420 0.000 10.580 1.040 ;
        RECT 12.100 0.000 12.260 0.990 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.180 0.730 1.340 0.990 ;
      RECT 2.020 0.780 2.180 1.040 ;
      RECT 4.540 0.730 4.700 0.990 ;
      RECT 6.220 0.730 6.380 0.990 ;
      RECT 7.900 0.730 8.060 0.990 ;
      RECT 8.740 0.780 8.900 1.040 ;
      RECT 12.940 0.730 13.100 0.990 ;
      RECT 0.340 2.655 0.500 3.255 ;
      RECT 2.020 2.560 2.180 3.160 ;
      RECT 4.540 2.630 4.700 2.890 ;
      RECT 5.380 2.560 5.540 3.160 ;
      RECT 6.220 2.560 6.380 3.160 ;
      RECT 7.900 2.560 8.060 3.160 ;
      RECT 8.740 2.630 8.900 2.890 ;
      RECT 12.940 2.560 13.100 3.160 ;
      RECT 6.220 0.830 6.380 2.840 ;
      RECT 5.680 2.020 6.380 2.180 ;
      RECT 5.655 1.955 5.865 2.245 ;
      RECT 1.815 1.955 2.025 2.245 ;
      RECT 1.600 2.020 2.000 2.180 ;
      RECT 1.600 1.970 1.760 2.230 ;
      RECT 4.215 1.955 4.425 2.245 ;
      RECT 4.120 2.020 4.400 2.180 ;
      RECT 4.120 1.970 4.280 2.230 ;
      RECT 6.220 1.600 7.280 1.760 ;
      RECT 7.120 1.600 7.280 2.180 ;
      RECT 7.120 2.020 8.240 2.180 ;
      RECT 8.080 2.020 8.240 2.370 ;
      RECT 8.080 2.210 8.480 2.370 ;
      RECT 8.320 2.160 8.480 2.420 ;
      RECT 8.320 2.020 8.480 2.370 ;
      RECT 8.320 2.020 8.900 2.180 ;
      RECT 8.740 1.600 8.900 2.180 ;
      RECT 8.740 1.600 9.320 1.760 ;
      RECT 9.160 1.250 9.320 1.760 ;
      RECT 9.160 1.200 9.320 1.460 ;
      RECT 4.240 0.830 4.700 0.990 ;
      RECT 4.240 0.830 4.400 1.340 ;
      RECT 4.215 1.115 4.425 1.405 ;
      RECT 2.775 1.535 2.985 1.825 ;
      RECT 2.320 1.600 2.960 1.760 ;
      RECT 2.320 1.600 2.480 2.840 ;
      RECT 2.020 2.680 2.480 2.840 ;
      RECT 2.440 1.250 2.600 1.760 ;
      RECT 2.440 1.200 2.600 1.460 ;
      RECT 4.240 1.180 4.400 1.410 ;
      RECT 4.240 1.250 4.880 1.410 ;
      RECT 4.720 1.250 4.880 2.370 ;
      RECT 4.720 2.210 5.120 2.370 ;
      RECT 4.960 2.160 5.120 2.420 ;
      RECT 4.720 1.180 4.880 1.410 ;
      RECT 4.695 1.115 4.905 1.405 ;
      RECT 8.055 1.535 8.265 1.825 ;
      RECT 8.080 1.600 8.480 1.760 ;
      RECT 8.320 1.250 8.480 1.760 ;
      RECT 8.320 1.200 8.480 1.460 ;
      RECT 9.495 1.955 9.705 2.245 ;
      RECT 9.160 2.020 9.680 2.180 ;
      RECT 9.160 1.970 9.320 2.230 ;
      RECT 1.180 0.830 1.340 1.410 ;
      RECT 0.760 1.250 1.340 1.410 ;
      RECT 0.760 1.250 0.920 1.760 ;
      RECT 0.340 1.600 0.920 1.760 ;
      RECT 0.340 1.600 0.500 2.840 ;
      RECT 0.340 2.860 0.560 3.020 ;
      RECT 0.375 2.795 0.585 3.085 ;
      RECT 5.175 2.795 5.385 3.085 ;
      RECT 5.200 2.860 5.540 3.020 ;
      RECT 2.020 0.830 3.020 0.990 ;
      RECT 2.860 0.830 3.020 1.340 ;
      RECT 2.860 1.180 3.440 1.340 ;
      RECT 3.280 1.180 3.440 1.410 ;
      RECT 3.280 1.250 3.920 1.410 ;
      RECT 3.760 1.250 3.920 2.600 ;
      RECT 3.760 2.440 4.400 2.600 ;
      RECT 4.240 2.440 4.400 2.840 ;
      RECT 4.240 2.680 4.700 2.840 ;
      RECT 3.280 0.760 3.440 1.340 ;
      RECT 3.255 0.695 3.465 0.985 ;
      RECT 6.615 0.695 6.825 0.985 ;
      RECT 6.640 0.760 6.800 1.340 ;
      RECT 6.640 1.180 7.280 1.340 ;
      RECT 7.120 1.180 7.280 1.410 ;
      RECT 7.120 1.250 7.640 1.410 ;
      RECT 7.480 1.200 7.640 1.460 ;
      RECT 7.600 0.760 8.060 0.920 ;
      RECT 7.575 0.695 7.785 0.985 ;
      RECT 7.575 2.375 7.785 2.665 ;
      RECT 7.600 2.440 7.760 2.840 ;
      RECT 7.600 2.680 8.060 2.840 ;
      RECT 3.255 2.375 3.465 2.665 ;
      RECT 3.280 2.210 3.440 2.600 ;
      RECT 3.280 2.160 3.440 2.420 ;
      RECT 8.740 0.760 10.160 0.920 ;
      RECT 9.975 0.695 10.185 0.985 ;
      RECT 9.975 2.375 10.185 2.665 ;
      RECT 9.040 2.440 10.160 2.600 ;
      RECT 9.040 2.440 9.200 2.840 ;
      RECT 8.740 2.680 9.200 2.840 ;
      RECT 11.895 1.955 12.105 2.245 ;
      RECT 11.920 2.020 12.680 2.180 ;
      RECT 12.520 1.970 12.680 2.230 ;
      RECT 12.940 0.830 13.100 2.840 ;
      RECT 11.680 1.250 13.100 1.410 ;
      RECT 11.680 1.200 11.840 1.460 ;
      RECT 10.840 1.200 11.000 1.460 ;
      RECT 10.000 1.250 11.000 1.410 ;
      RECT 10.000 1.200 10.160 1.460 ;
      RECT 10.840 1.250 11.000 2.370 ;
      RECT 10.840 2.160 11.000 2.420 ;
      RECT 4.265 0.970 4.700 1.135 ;
      RECT 7.785 0.730 7.900 0.985 ;
      RECT 2.180 2.560 2.320 2.840 ;
      RECT 4.390 2.440 4.550 2.790 ;
      RECT 7.785 2.375 7.900 2.665 ;
      RECT 7.760 2.560 7.900 2.840 ;
      RECT 8.890 2.440 9.050 2.790 ;
      RECT 1.760 1.970 1.815 2.230 ;
      RECT 8.240 2.020 8.320 2.180 ;
      RECT 8.240 2.160 8.320 2.370 ;
      RECT 4.695 0.990 4.905 1.115 ;
      RECT 2.600 1.535 2.775 1.760 ;
      RECT 2.320 1.460 2.480 1.600 ;
      RECT 4.880 2.160 4.960 2.370 ;
      RECT 8.265 1.535 8.320 1.760 ;
      RECT 8.105 1.415 8.480 1.580 ;
      RECT 9.320 1.970 9.495 2.230 ;
      RECT 4.265 1.135 4.700 1.250 ;
      RECT 4.120 1.955 4.425 2.255 ;
    LAYER Metal2 ;
      RECT 5.615 2.000 5.905 2.200 ;
      RECT 1.820 2.000 5.860 2.200 ;
      RECT 1.775 2.000 2.065 2.200 ;
      RECT 4.175 2.000 4.465 2.200 ;
      RECT 4.175 1.160 4.465 1.360 ;
      RECT 4.220 1.160 4.420 1.780 ;
      RECT 2.780 1.580 4.420 1.780 ;
      RECT 2.735 1.580 3.025 1.780 ;
      RECT 4.655 1.160 4.945 1.360 ;
      RECT 4.700 1.160 7.300 1.360 ;
      RECT 7.100 0.320 7.300 1.360 ;
      RECT 7.100 0.320 8.260 0.520 ;
      RECT 8.060 0.320 8.260 1.780 ;
      RECT 8.015 1.580 8.305 1.780 ;
      RECT 8.060 1.580 8.260 2.200 ;
      RECT 8.060 2.000 9.700 2.200 ;
      RECT 9.455 2.000 9.745 2.200 ;
      RECT 0.335 2.840 0.625 3.040 ;
      RECT 0.380 2.840 5.380 3.040 ;
      RECT 5.135 2.840 5.425 3.040 ;
      RECT 3.215 0.740 3.505 0.940 ;
      RECT 3.260 0.740 6.820 0.940 ;
      RECT 6.575 0.740 6.865 0.940 ;
      RECT 7.535 0.740 7.825 0.940 ;
      RECT 7.580 0.740 7.780 2.620 ;
      RECT 7.535 2.420 7.825 2.620 ;
      RECT 3.260 2.420 7.780 2.620 ;
      RECT 3.215 2.420 3.505 2.620 ;
      RECT 9.935 0.740 10.225 0.940 ;
      RECT 9.980 0.740 10.180 2.620 ;
      RECT 9.935 2.420 10.225 2.620 ;
      RECT 9.980 2.000 12.100 2.200 ;
      RECT 11.855 2.000 12.145 2.200 ;
      RECT 4.465 1.160 4.655 1.360 ;
  END
END thx_dff_1

END LIBRARY
