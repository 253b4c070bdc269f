VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_sdtlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_sdtlat_1 0 0 ;
  SIZE 14.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE thx_core_double ;
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.820 1.970 0.980 2.230 ;
        RECT 0.820 2.020 1.040 2.180 ;
        RECT 0.855 1.955 1.065 2.245 ;
        RECT 0.820 1.955 1.065 2.325 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.820 5.750 0.980 6.010 ;
        RECT 0.820 5.800 1.040 5.960 ;
        RECT 0.855 5.735 1.065 6.025 ;
        RECT 0.820 5.735 1.065 6.105 ;
    END
  END D2
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.9800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.340 1.550 3.500 1.810 ;
        RECT 3.340 1.600 5.180 1.760 ;
        RECT 5.020 1.550 5.180 1.810 ;
        RECT 2.800 1.600 3.500 1.760 ;
        RECT 2.775 1.535 2.985 1.825 ;
        RECT 2.775 5.315 2.985 5.605 ;
        RECT 2.800 5.380 3.500 5.540 ;
        RECT 3.340 5.330 3.500 5.590 ;
        RECT 6.135 5.315 6.345 5.605 ;
        RECT 5.860 5.380 6.320 5.540 ;
        RECT 5.860 5.330 6.020 5.590 ;
        RECT 3.735 1.535 3.945 1.825 ;
        RECT 6.020 5.330 6.135 5.590 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5416 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.840 0.490 14.000 1.090 ;
        RECT 13.000 2.655 13.160 3.255 ;
        RECT 13.840 0.830 14.000 2.180 ;
        RECT 13.360 2.020 14.000 2.180 ;
        RECT 13.360 2.020 13.520 2.840 ;
        RECT 13.000 2.680 13.520 2.840 ;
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
        RECT 5.440 2.630 5.600 3.780 ;
        RECT 11.320 2.560 11.480 3.780 ;
        RECT 1.240 3.780 1.400 5.000 ;
        RECT 2.920 3.780 3.080 5.000 ;
        RECT 7.960 3.780 8.120 5.000 ;
        RECT 10.480 3.780 10.640 4.930 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.400 0.220 ;
        RECT 0.000 7.340 14.400 7.780 ;
        RECT 1.240 0.000 1.400 0.990 ;
        RECT 2.920 0.000 3.080 0.990 ;
        RECT 8.800 0.000 8.960 1.040 ;
        RECT 12.160 0.000 12.320 1.090 ;
        RECT 1.240 6.570 1.400 7.560 ;
        RECT 2.920 6.570 3.080 7.560 ;
        RECT 11.320 6.520 11.480 7.560 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.730 0.560 0.990 ;
      RECT 2.080 0.490 2.240 1.090 ;
      RECT 3.760 0.730 3.920 0.990 ;
      RECT 4.600 0.730 4.760 0.990 ;
      RECT 5.440 0.780 5.600 1.040 ;
      RECT 7.120 0.780 7.280 1.040 ;
      RECT 7.960 0.730 8.120 0.990 ;
      RECT 9.640 0.780 9.800 1.040 ;
      RECT 10.480 0.730 10.640 0.990 ;
      RECT 11.320 0.730 11.480 0.990 ;
      RECT 0.400 2.560 0.560 3.160 ;
      RECT 2.080 2.560 2.240 3.160 ;
      RECT 2.920 2.630 3.080 2.890 ;
      RECT 3.760 2.630 3.920 2.890 ;
      RECT 4.600 2.560 4.760 3.160 ;
      RECT 6.280 2.630 6.440 2.890 ;
      RECT 7.120 2.560 7.280 3.160 ;
      RECT 7.960 2.560 8.120 3.160 ;
      RECT 8.800 2.630 8.960 2.890 ;
      RECT 9.640 2.630 9.800 2.890 ;
      RECT 10.480 2.560 10.640 3.160 ;
      RECT 0.400 4.400 0.560 5.000 ;
      RECT 2.080 4.305 2.240 4.905 ;
      RECT 3.760 4.400 3.920 5.000 ;
      RECT 4.600 4.400 4.760 5.000 ;
      RECT 5.440 4.670 5.600 4.930 ;
      RECT 7.120 4.670 7.280 4.930 ;
      RECT 8.800 4.400 8.960 5.000 ;
      RECT 9.640 4.670 9.800 4.930 ;
      RECT 11.320 4.400 11.480 5.000 ;
      RECT 12.160 4.400 12.320 5.000 ;
      RECT 0.400 6.570 0.560 6.830 ;
      RECT 2.080 6.470 2.240 7.070 ;
      RECT 3.760 6.570 3.920 6.830 ;
      RECT 4.600 6.520 4.760 6.780 ;
      RECT 5.440 6.520 5.600 6.780 ;
      RECT 6.280 6.570 6.440 6.830 ;
      RECT 7.120 6.520 7.280 6.780 ;
      RECT 7.960 6.520 8.120 6.780 ;
      RECT 8.800 6.570 8.960 6.830 ;
      RECT 9.640 6.570 9.800 6.830 ;
      RECT 10.480 6.520 10.640 6.780 ;
      RECT 12.160 6.570 12.320 6.830 ;
      RECT 5.200 0.760 5.600 0.920 ;
      RECT 5.175 0.695 5.385 0.985 ;
      RECT 3.255 2.375 3.465 2.665 ;
      RECT 3.280 2.440 3.440 2.840 ;
      RECT 2.920 2.680 3.440 2.840 ;
      RECT 5.440 0.760 6.800 0.920 ;
      RECT 6.615 0.695 6.825 0.985 ;
      RECT 8.535 1.955 8.745 2.245 ;
      RECT 8.560 2.020 9.200 2.180 ;
      RECT 9.040 1.600 9.200 2.180 ;
      RECT 9.040 1.600 11.060 1.760 ;
      RECT 10.900 1.550 11.060 1.810 ;
      RECT 8.055 5.735 8.265 6.025 ;
      RECT 8.080 5.190 8.240 5.960 ;
      RECT 8.080 5.190 8.540 5.350 ;
      RECT 8.380 5.140 8.540 5.400 ;
      RECT 8.080 5.800 9.380 5.960 ;
      RECT 9.220 5.750 9.380 6.010 ;
      RECT 5.440 4.540 5.600 4.780 ;
      RECT 5.440 4.540 6.800 4.700 ;
      RECT 6.615 4.475 6.825 4.765 ;
      RECT 12.855 4.895 13.065 5.185 ;
      RECT 12.880 4.960 13.040 6.800 ;
      RECT 12.855 6.575 13.065 6.865 ;
      RECT 5.175 6.155 5.385 6.445 ;
      RECT 5.200 6.220 5.600 6.380 ;
      RECT 5.440 6.220 5.600 6.730 ;
      RECT 7.095 1.955 7.305 2.245 ;
      RECT 7.120 2.020 7.700 2.180 ;
      RECT 7.540 2.020 7.700 2.370 ;
      RECT 7.540 2.160 7.700 2.420 ;
      RECT 7.540 2.020 7.760 2.180 ;
      RECT 7.600 1.600 7.760 2.180 ;
      RECT 7.600 1.550 7.760 1.810 ;
      RECT 11.740 5.800 13.040 5.960 ;
      RECT 11.740 5.750 11.900 6.010 ;
      RECT 7.960 0.760 8.240 0.920 ;
      RECT 8.055 0.695 8.265 0.985 ;
      RECT 10.455 0.695 10.665 0.985 ;
      RECT 9.640 6.640 10.160 6.800 ;
      RECT 9.975 6.575 10.185 6.865 ;
      RECT 11.895 6.575 12.105 6.865 ;
      RECT 11.920 6.640 12.320 6.800 ;
      RECT 7.960 2.680 8.240 2.840 ;
      RECT 8.080 2.440 8.240 2.840 ;
      RECT 8.055 2.375 8.265 2.665 ;
      RECT 10.455 2.795 10.665 3.085 ;
      RECT 8.800 4.540 9.200 4.700 ;
      RECT 9.015 4.475 9.225 4.765 ;
      RECT 10.935 4.475 11.145 4.765 ;
      RECT 10.960 4.540 11.480 4.700 ;
      RECT 2.080 0.830 2.660 0.990 ;
      RECT 2.500 0.830 2.660 1.340 ;
      RECT 2.500 1.180 4.400 1.340 ;
      RECT 4.240 0.830 4.400 1.340 ;
      RECT 4.240 0.830 4.760 0.990 ;
      RECT 2.080 0.830 2.240 2.840 ;
      RECT 0.400 0.830 0.560 2.840 ;
      RECT 0.400 1.250 1.820 1.410 ;
      RECT 1.660 1.200 1.820 1.460 ;
      RECT 2.080 4.720 2.480 4.880 ;
      RECT 2.320 4.720 2.480 5.960 ;
      RECT 2.295 5.735 2.505 6.025 ;
      RECT 4.215 5.315 4.425 5.605 ;
      RECT 4.240 4.720 4.400 5.540 ;
      RECT 4.240 4.720 4.760 4.880 ;
      RECT 2.320 5.800 2.480 6.380 ;
      RECT 2.080 6.220 2.480 6.380 ;
      RECT 2.080 6.220 2.240 6.730 ;
      RECT 4.240 5.380 5.600 5.540 ;
      RECT 5.440 5.380 5.600 5.960 ;
      RECT 5.440 5.800 6.020 5.960 ;
      RECT 5.860 5.800 6.020 6.380 ;
      RECT 5.860 6.220 6.440 6.380 ;
      RECT 6.280 6.220 6.440 6.730 ;
      RECT 0.400 4.720 0.560 6.730 ;
      RECT 0.400 5.190 1.820 5.350 ;
      RECT 1.660 5.140 1.820 5.400 ;
      RECT 3.735 0.695 3.945 0.985 ;
      RECT 4.215 1.955 4.425 2.245 ;
      RECT 4.240 2.020 4.400 2.840 ;
      RECT 4.240 2.680 4.760 2.840 ;
      RECT 2.800 2.020 4.400 2.180 ;
      RECT 2.800 2.020 2.960 2.370 ;
      RECT 2.500 2.210 2.960 2.370 ;
      RECT 2.500 2.160 2.660 2.420 ;
      RECT 4.240 2.020 5.600 2.180 ;
      RECT 5.440 1.600 5.600 2.180 ;
      RECT 5.440 1.600 6.020 1.760 ;
      RECT 5.860 1.550 6.020 1.810 ;
      RECT 3.760 4.720 3.920 6.730 ;
      RECT 3.760 5.800 4.880 5.960 ;
      RECT 4.720 5.750 4.880 6.010 ;
      RECT 3.760 2.780 3.920 3.020 ;
      RECT 3.735 2.795 3.945 3.085 ;
      RECT 8.535 2.795 8.745 3.085 ;
      RECT 8.560 2.780 8.720 3.020 ;
      RECT 8.560 2.780 8.960 2.940 ;
      RECT 4.600 6.640 4.880 6.800 ;
      RECT 4.695 6.575 4.905 6.865 ;
      RECT 7.095 6.575 7.305 6.865 ;
      RECT 7.120 0.830 7.760 0.990 ;
      RECT 7.600 0.830 7.760 1.340 ;
      RECT 7.600 1.180 8.540 1.340 ;
      RECT 8.380 1.180 8.540 1.410 ;
      RECT 8.380 1.250 9.380 1.410 ;
      RECT 9.220 1.180 9.380 1.410 ;
      RECT 9.220 1.180 9.800 1.340 ;
      RECT 9.640 0.830 9.800 1.340 ;
      RECT 7.960 6.640 8.240 6.800 ;
      RECT 8.055 6.575 8.265 6.865 ;
      RECT 10.455 6.155 10.665 6.445 ;
      RECT 10.480 6.220 10.640 6.730 ;
      RECT 6.280 2.780 6.800 2.940 ;
      RECT 6.640 2.780 6.800 3.020 ;
      RECT 6.615 2.795 6.825 3.085 ;
      RECT 9.495 2.795 9.705 3.085 ;
      RECT 9.520 2.780 9.680 3.020 ;
      RECT 9.520 2.780 9.800 2.940 ;
      RECT 7.120 4.720 7.280 5.120 ;
      RECT 7.095 4.895 7.305 5.185 ;
      RECT 9.975 4.895 10.185 5.185 ;
      RECT 10.000 4.720 10.160 5.120 ;
      RECT 9.640 4.720 10.160 4.880 ;
      RECT 11.320 0.760 11.600 0.920 ;
      RECT 11.415 0.695 11.625 0.985 ;
      RECT 6.135 1.115 6.345 1.405 ;
      RECT 6.160 1.180 6.860 1.340 ;
      RECT 6.700 1.180 6.860 2.600 ;
      RECT 6.700 2.440 7.280 2.600 ;
      RECT 7.120 2.440 7.280 2.840 ;
      RECT 5.860 2.210 6.860 2.370 ;
      RECT 5.860 2.160 6.020 2.420 ;
      RECT 6.700 1.200 6.860 1.460 ;
      RECT 11.440 0.760 11.600 2.370 ;
      RECT 11.440 2.210 11.900 2.370 ;
      RECT 11.740 2.160 11.900 2.420 ;
      RECT 12.855 0.695 13.065 0.985 ;
      RECT 12.880 0.760 13.040 0.990 ;
      RECT 12.880 0.830 13.580 0.990 ;
      RECT 13.420 0.830 13.580 1.410 ;
      RECT 13.420 1.200 13.580 1.460 ;
      RECT 13.360 1.250 13.580 1.410 ;
      RECT 13.360 1.250 13.520 1.760 ;
      RECT 13.335 1.535 13.545 1.825 ;
      RECT 7.575 5.315 7.785 5.605 ;
      RECT 7.540 5.380 7.760 5.540 ;
      RECT 7.540 5.380 7.700 6.310 ;
      RECT 7.540 6.100 7.700 6.360 ;
      RECT 9.495 5.315 9.705 5.605 ;
      RECT 9.520 5.190 9.680 5.540 ;
      RECT 9.520 5.140 9.680 5.400 ;
      RECT 11.740 4.720 12.320 4.880 ;
      RECT 11.740 4.720 11.900 5.350 ;
      RECT 10.900 5.190 11.900 5.350 ;
      RECT 10.900 5.190 11.060 5.540 ;
      RECT 10.480 5.380 11.060 5.540 ;
      RECT 10.480 5.380 10.640 5.960 ;
      RECT 10.060 5.800 10.640 5.960 ;
      RECT 10.060 5.800 10.220 6.310 ;
      RECT 10.000 6.150 10.220 6.310 ;
      RECT 10.000 6.150 10.160 6.380 ;
      RECT 8.800 6.220 10.160 6.380 ;
      RECT 8.800 6.220 8.960 6.730 ;
      RECT 11.920 4.540 12.080 4.880 ;
      RECT 11.895 4.475 12.105 4.765 ;
      RECT 10.455 1.955 10.665 2.245 ;
      RECT 9.520 2.020 10.640 2.180 ;
      RECT 9.520 1.970 9.680 2.230 ;
      RECT 12.375 2.795 12.585 3.085 ;
      RECT 12.400 2.780 12.560 3.020 ;
      RECT 12.400 2.780 12.740 2.940 ;
      RECT 12.580 2.210 12.740 2.940 ;
      RECT 12.580 2.160 12.740 2.420 ;
      RECT 8.560 6.220 8.960 6.380 ;
      RECT 8.535 6.155 8.745 6.445 ;
      RECT 6.615 5.735 6.825 6.025 ;
      RECT 6.640 5.800 6.860 5.960 ;
      RECT 6.700 5.190 6.860 5.960 ;
      RECT 6.700 5.140 6.860 5.400 ;
      RECT 10.900 5.380 11.060 6.310 ;
      RECT 10.900 6.100 11.060 6.360 ;
      RECT 5.385 0.780 5.440 0.985 ;
      RECT 3.080 2.630 3.255 2.890 ;
      RECT 8.745 2.630 8.800 2.890 ;
      RECT 8.720 2.780 8.800 3.020 ;
      RECT 2.240 4.720 2.320 4.905 ;
      RECT 8.960 4.475 9.015 4.765 ;
      RECT 9.800 4.670 9.975 4.930 ;
      RECT 11.145 4.475 11.320 4.765 ;
      RECT 12.080 4.540 12.160 4.880 ;
      RECT 12.105 4.475 12.160 4.765 ;
      RECT 2.080 6.345 2.480 6.505 ;
      RECT 5.225 6.400 5.600 6.565 ;
      RECT 8.585 6.425 8.960 6.590 ;
      RECT 9.800 6.575 9.975 6.830 ;
      RECT 12.105 6.575 12.160 6.830 ;
      RECT 3.255 2.665 3.440 2.680 ;
      RECT 8.240 5.190 8.380 5.400 ;
      RECT 5.385 6.220 5.440 6.445 ;
      RECT 2.660 2.020 2.800 2.180 ;
      RECT 2.660 2.160 2.800 2.370 ;
      RECT 9.975 4.880 10.160 4.895 ;
      RECT 11.600 2.160 11.740 2.370 ;
      RECT 13.420 1.410 13.580 1.535 ;
      RECT 8.745 6.220 8.800 6.445 ;
      RECT 7.960 0.695 8.265 0.995 ;
      RECT 10.455 0.695 10.665 1.125 ;
      RECT 3.735 0.560 3.945 0.990 ;
      RECT 3.735 2.630 3.945 3.085 ;
      RECT 7.095 6.520 7.305 6.950 ;
      RECT 9.495 5.140 9.705 5.605 ;
    LAYER Metal2 ;
      RECT 5.135 0.740 5.425 0.940 ;
      RECT 5.180 0.740 5.380 1.360 ;
      RECT 4.700 1.160 5.380 1.360 ;
      RECT 4.700 1.160 4.900 2.620 ;
      RECT 3.260 2.420 4.900 2.620 ;
      RECT 3.215 2.420 3.505 2.620 ;
      RECT 6.575 0.740 6.865 0.940 ;
      RECT 6.620 0.740 6.820 1.360 ;
      RECT 6.620 1.160 8.740 1.360 ;
      RECT 8.540 1.160 8.740 2.200 ;
      RECT 8.495 2.000 8.785 2.200 ;
      RECT 3.260 2.420 3.460 4.720 ;
      RECT 3.260 4.520 6.340 4.720 ;
      RECT 6.140 4.520 6.340 5.140 ;
      RECT 6.140 4.940 6.820 5.140 ;
      RECT 6.620 4.940 6.820 5.560 ;
      RECT 6.620 5.360 7.300 5.560 ;
      RECT 7.100 5.360 7.300 5.980 ;
      RECT 7.100 5.780 8.260 5.980 ;
      RECT 8.015 5.780 8.305 5.980 ;
      RECT 6.575 4.520 6.865 4.720 ;
      RECT 6.620 4.100 6.820 4.720 ;
      RECT 6.620 4.100 11.620 4.300 ;
      RECT 11.420 4.100 11.620 5.140 ;
      RECT 11.420 4.940 13.060 5.140 ;
      RECT 12.815 4.940 13.105 5.140 ;
      RECT 12.815 6.620 13.105 6.820 ;
      RECT 12.380 6.620 13.060 6.820 ;
      RECT 12.380 6.620 12.580 7.240 ;
      RECT 4.220 7.040 12.580 7.240 ;
      RECT 4.220 6.200 4.420 7.240 ;
      RECT 4.220 6.200 5.380 6.400 ;
      RECT 5.135 6.200 5.425 6.400 ;
      RECT 6.620 3.260 6.820 4.300 ;
      RECT 6.140 3.260 6.820 3.460 ;
      RECT 6.140 2.420 6.340 3.460 ;
      RECT 6.140 2.420 7.300 2.620 ;
      RECT 7.100 2.000 7.300 2.620 ;
      RECT 7.055 2.000 7.345 2.200 ;
      RECT 8.015 0.740 8.305 0.940 ;
      RECT 8.060 0.740 10.660 0.940 ;
      RECT 10.415 0.740 10.705 0.940 ;
      RECT 9.935 6.620 10.225 6.820 ;
      RECT 9.980 6.620 12.100 6.820 ;
      RECT 11.855 6.620 12.145 6.820 ;
      RECT 8.015 2.420 8.305 2.620 ;
      RECT 8.060 2.420 10.180 2.620 ;
      RECT 9.980 2.420 10.180 3.040 ;
      RECT 9.980 2.840 10.660 3.040 ;
      RECT 10.415 2.840 10.705 3.040 ;
      RECT 8.975 4.520 9.265 4.720 ;
      RECT 9.020 4.520 11.140 4.720 ;
      RECT 10.895 4.520 11.185 4.720 ;
      RECT 2.255 5.780 2.545 5.980 ;
      RECT 2.300 5.780 3.460 5.980 ;
      RECT 3.260 5.360 3.460 5.980 ;
      RECT 3.260 5.360 4.420 5.560 ;
      RECT 4.175 5.360 4.465 5.560 ;
      RECT 2.735 1.580 3.025 1.780 ;
      RECT 2.780 1.580 2.980 5.560 ;
      RECT 2.735 5.360 3.025 5.560 ;
      RECT 2.780 4.940 5.860 5.140 ;
      RECT 5.660 4.940 5.860 5.560 ;
      RECT 5.660 5.360 6.340 5.560 ;
      RECT 6.095 5.360 6.385 5.560 ;
      RECT 3.695 0.740 3.985 0.940 ;
      RECT 3.740 0.740 3.940 1.360 ;
      RECT 3.740 1.160 4.420 1.360 ;
      RECT 4.220 1.160 4.420 2.200 ;
      RECT 4.175 2.000 4.465 2.200 ;
      RECT 3.695 2.840 3.985 3.040 ;
      RECT 3.740 2.840 5.380 3.040 ;
      RECT 5.180 1.580 5.380 3.040 ;
      RECT 5.180 1.580 7.780 1.780 ;
      RECT 7.580 1.580 7.780 3.040 ;
      RECT 7.580 2.840 8.740 3.040 ;
      RECT 8.495 2.840 8.785 3.040 ;
      RECT 4.655 6.620 4.945 6.820 ;
      RECT 4.700 6.620 7.300 6.820 ;
      RECT 7.055 6.620 7.345 6.820 ;
      RECT 8.015 6.620 8.305 6.820 ;
      RECT 8.060 6.620 9.700 6.820 ;
      RECT 9.500 6.200 9.700 6.820 ;
      RECT 9.500 6.200 10.660 6.400 ;
      RECT 10.415 6.200 10.705 6.400 ;
      RECT 6.575 2.840 6.865 3.040 ;
      RECT 6.620 2.840 7.300 3.040 ;
      RECT 7.100 2.840 7.300 3.460 ;
      RECT 7.100 3.260 9.220 3.460 ;
      RECT 9.020 2.840 9.220 3.460 ;
      RECT 9.020 2.840 9.700 3.040 ;
      RECT 9.455 2.840 9.745 3.040 ;
      RECT 7.055 4.940 7.345 5.140 ;
      RECT 7.100 4.940 10.180 5.140 ;
      RECT 9.935 4.940 10.225 5.140 ;
      RECT 11.375 0.740 11.665 0.940 ;
      RECT 10.940 0.740 11.620 0.940 ;
      RECT 10.940 0.320 11.140 0.940 ;
      RECT 6.140 0.320 11.140 0.520 ;
      RECT 6.140 0.320 6.340 1.360 ;
      RECT 6.095 1.160 6.385 1.360 ;
      RECT 11.420 0.740 13.060 0.940 ;
      RECT 12.815 0.740 13.105 0.940 ;
      RECT 13.295 1.580 13.585 1.780 ;
      RECT 13.340 1.580 13.540 5.560 ;
      RECT 7.580 5.360 13.540 5.560 ;
      RECT 7.535 5.360 7.825 5.560 ;
      RECT 9.455 5.360 9.745 5.560 ;
      RECT 11.855 4.520 12.145 4.720 ;
      RECT 11.900 2.420 12.100 4.720 ;
      RECT 10.460 2.420 12.100 2.620 ;
      RECT 10.460 2.000 10.660 2.620 ;
      RECT 10.415 2.000 10.705 2.200 ;
      RECT 11.900 2.840 12.580 3.040 ;
      RECT 12.335 2.840 12.625 3.040 ;
      RECT 8.495 6.200 8.785 6.400 ;
      RECT 6.620 6.200 8.740 6.400 ;
      RECT 6.620 5.780 6.820 6.400 ;
      RECT 6.575 5.780 6.865 5.980 ;
  END
END thx_sdtlat_1

END LIBRARY
