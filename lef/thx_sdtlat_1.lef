VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_sdtlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_sdtlat_1 0 0 ;
  SIZE 12.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE thx_core_double ;
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4140 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 0.730 0.440 0.990 ;
        RECT 1.960 2.560 2.120 3.160 ;
        RECT 0.280 0.830 0.560 0.990 ;
        RECT 0.400 0.830 0.560 1.340 ;
        RECT 0.375 1.115 0.585 1.405 ;
        RECT 1.815 2.375 2.025 2.665 ;
        RECT 1.840 2.440 2.120 2.600 ;
        RECT 1.960 2.440 2.120 2.840 ;
        RECT 0.400 0.760 0.560 0.990 ;
        RECT 0.375 0.695 0.585 0.985 ;
        RECT 0.280 0.990 0.440 1.115 ;
        RECT 0.375 0.985 0.585 1.115 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4140 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.680 4.400 8.840 5.000 ;
        RECT 10.360 6.570 10.520 6.830 ;
        RECT 8.680 4.540 9.200 4.700 ;
        RECT 9.015 4.475 9.225 4.765 ;
        RECT 10.455 5.315 10.665 5.605 ;
        RECT 10.480 5.380 10.640 6.380 ;
        RECT 10.360 6.220 10.640 6.380 ;
        RECT 10.360 6.220 10.520 6.730 ;
        RECT 10.455 5.735 10.665 6.025 ;
        RECT 8.840 4.475 9.015 4.765 ;
        RECT 10.455 5.605 10.665 5.735 ;
    END
  END D2
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.9800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.700 1.970 0.860 2.230 ;
        RECT 0.700 2.020 1.040 2.180 ;
        RECT 0.855 1.955 1.065 2.245 ;
        RECT 3.255 1.955 3.465 2.245 ;
        RECT 3.220 2.020 3.440 2.180 ;
        RECT 3.220 1.970 3.380 2.230 ;
        RECT 7.095 5.735 7.305 6.025 ;
        RECT 7.120 5.750 7.280 6.010 ;
        RECT 9.495 5.735 9.705 6.025 ;
        RECT 9.520 5.800 10.100 5.960 ;
        RECT 9.940 5.750 10.100 6.010 ;
        RECT 0.880 1.600 1.040 2.180 ;
        RECT 0.855 1.535 1.065 1.825 ;
        RECT 0.700 1.825 0.860 1.970 ;
        RECT 0.855 1.825 1.065 1.955 ;
        RECT 3.220 1.955 3.465 2.325 ;
        RECT 7.095 5.735 7.410 6.025 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5416 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.040 0.490 12.200 1.090 ;
        RECT 10.360 2.655 10.520 3.255 ;
        RECT 12.040 0.830 12.200 1.410 ;
        RECT 11.920 1.250 12.200 1.410 ;
        RECT 11.920 1.250 12.080 2.180 ;
        RECT 11.440 2.020 12.080 2.180 ;
        RECT 11.440 2.020 11.600 2.600 ;
        RECT 10.360 2.440 11.600 2.600 ;
        RECT 10.360 2.440 10.520 2.840 ;
        RECT 11.895 1.535 12.105 1.825 ;
        RECT 12.040 1.410 12.200 1.535 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.480 4.000 ;
        RECT 0.280 2.560 0.440 3.780 ;
        RECT 5.320 2.560 5.480 3.780 ;
        RECT 7.840 2.630 8.000 3.780 ;
        RECT 12.040 2.675 12.200 3.780 ;
        RECT 0.280 3.780 0.440 5.000 ;
        RECT 6.160 3.780 6.320 4.930 ;
        RECT 10.360 3.780 10.520 5.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.480 0.220 ;
        RECT 0.000 7.340 12.480 7.780 ;
        RECT 3.640 0.000 3.800 0.990 ;
        RECT 8.680 0.000 8.840 1.040 ;
        RECT 10.360 0.000 10.520 1.090 ;
        RECT 2.800 6.520 2.960 7.560 ;
        RECT 4.480 6.570 4.640 7.560 ;
        RECT 7.000 6.570 7.160 7.560 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.120 0.780 1.280 1.040 ;
      RECT 1.960 0.780 2.120 1.040 ;
      RECT 2.800 0.730 2.960 0.990 ;
      RECT 4.480 0.780 4.640 1.040 ;
      RECT 5.320 0.780 5.480 1.040 ;
      RECT 6.160 0.730 6.320 0.990 ;
      RECT 7.000 0.730 7.160 0.990 ;
      RECT 7.840 0.780 8.000 1.040 ;
      RECT 9.520 0.730 9.680 0.990 ;
      RECT 1.120 2.560 1.280 3.160 ;
      RECT 2.800 2.630 2.960 2.890 ;
      RECT 4.480 2.630 4.640 2.890 ;
      RECT 6.160 2.560 6.320 3.160 ;
      RECT 7.000 2.630 7.160 2.890 ;
      RECT 8.680 2.560 8.840 3.160 ;
      RECT 9.520 2.560 9.680 3.160 ;
      RECT 1.120 4.400 1.280 5.000 ;
      RECT 1.960 4.670 2.120 4.930 ;
      RECT 2.800 4.670 2.960 4.930 ;
      RECT 3.640 4.400 3.800 5.000 ;
      RECT 4.480 4.400 4.640 5.000 ;
      RECT 5.320 4.670 5.480 4.930 ;
      RECT 7.000 4.670 7.160 4.930 ;
      RECT 7.840 4.670 8.000 4.930 ;
      RECT 9.520 4.400 9.680 5.000 ;
      RECT 0.280 6.570 0.440 6.830 ;
      RECT 1.120 6.570 1.280 6.830 ;
      RECT 1.960 6.520 2.120 6.780 ;
      RECT 3.640 6.570 3.800 6.830 ;
      RECT 5.320 6.520 5.480 6.780 ;
      RECT 6.160 6.520 6.320 6.780 ;
      RECT 7.840 6.570 8.000 6.830 ;
      RECT 8.680 6.520 8.840 6.780 ;
      RECT 9.520 6.520 9.680 6.780 ;
      RECT 1.120 0.760 1.520 0.920 ;
      RECT 1.335 0.695 1.545 0.985 ;
      RECT 2.775 1.535 2.985 1.825 ;
      RECT 2.800 1.600 2.960 2.840 ;
      RECT 2.800 1.600 3.920 1.760 ;
      RECT 3.735 1.535 3.945 1.825 ;
      RECT 6.135 1.535 6.345 1.825 ;
      RECT 6.160 1.600 6.320 2.370 ;
      RECT 5.740 2.210 6.320 2.370 ;
      RECT 5.740 2.160 5.900 2.420 ;
      RECT 6.160 1.250 6.320 1.760 ;
      RECT 6.160 1.200 6.320 1.460 ;
      RECT 2.800 2.780 2.960 3.020 ;
      RECT 2.775 2.795 2.985 3.085 ;
      RECT 0.855 5.315 1.065 5.605 ;
      RECT 0.700 5.380 1.040 5.540 ;
      RECT 0.700 5.330 0.860 5.590 ;
      RECT 7.840 4.720 8.240 4.880 ;
      RECT 8.080 4.720 8.240 5.960 ;
      RECT 7.600 5.800 8.240 5.960 ;
      RECT 7.600 5.800 7.760 6.380 ;
      RECT 6.640 6.220 7.760 6.380 ;
      RECT 6.615 6.155 6.825 6.445 ;
      RECT 9.495 6.575 9.705 6.865 ;
      RECT 8.080 4.540 8.240 4.880 ;
      RECT 8.055 4.475 8.265 4.765 ;
      RECT 9.015 1.955 9.225 2.245 ;
      RECT 9.040 2.020 9.260 2.180 ;
      RECT 9.100 1.970 9.260 2.230 ;
      RECT 6.580 6.220 6.800 6.380 ;
      RECT 6.580 6.150 6.740 6.380 ;
      RECT 4.060 6.150 6.740 6.310 ;
      RECT 4.060 6.100 4.220 6.360 ;
      RECT 7.000 0.760 7.280 0.920 ;
      RECT 7.095 0.695 7.305 0.985 ;
      RECT 9.495 0.695 9.705 0.985 ;
      RECT 0.280 6.570 0.560 6.730 ;
      RECT 0.400 6.220 0.560 6.730 ;
      RECT 0.375 6.155 0.585 6.445 ;
      RECT 3.255 6.155 3.465 6.445 ;
      RECT 3.280 6.220 3.440 6.730 ;
      RECT 3.280 6.570 3.800 6.730 ;
      RECT 6.135 2.795 6.345 3.085 ;
      RECT 8.535 2.795 8.745 3.085 ;
      RECT 8.560 2.860 8.840 3.020 ;
      RECT 1.120 4.540 1.520 4.700 ;
      RECT 1.335 4.475 1.545 4.765 ;
      RECT 3.255 4.475 3.465 4.765 ;
      RECT 3.280 4.540 3.800 4.700 ;
      RECT 2.800 0.830 2.960 1.340 ;
      RECT 2.320 1.180 2.960 1.340 ;
      RECT 2.320 1.180 2.480 1.410 ;
      RECT 1.360 1.250 2.480 1.410 ;
      RECT 1.360 1.250 1.520 2.600 ;
      RECT 1.120 2.440 1.520 2.600 ;
      RECT 1.120 2.440 1.280 2.840 ;
      RECT 1.540 1.200 1.700 1.460 ;
      RECT 2.320 1.250 2.540 1.410 ;
      RECT 2.380 1.250 2.540 2.370 ;
      RECT 2.380 2.160 2.540 2.420 ;
      RECT 9.520 4.720 9.680 5.120 ;
      RECT 9.040 4.960 9.680 5.120 ;
      RECT 9.040 4.960 9.200 5.350 ;
      RECT 8.560 5.190 9.200 5.350 ;
      RECT 8.560 5.190 8.720 6.310 ;
      RECT 8.260 6.150 8.720 6.310 ;
      RECT 8.260 6.150 8.420 6.380 ;
      RECT 8.080 6.220 8.420 6.380 ;
      RECT 8.080 6.220 8.240 6.730 ;
      RECT 7.840 6.570 8.240 6.730 ;
      RECT 8.560 5.330 8.720 5.590 ;
      RECT 8.560 6.150 9.260 6.310 ;
      RECT 9.100 6.100 9.260 6.360 ;
      RECT 1.960 4.720 2.480 4.880 ;
      RECT 2.320 4.720 2.480 5.120 ;
      RECT 2.295 4.895 2.505 5.185 ;
      RECT 6.615 4.895 6.825 5.185 ;
      RECT 6.640 4.720 6.800 5.120 ;
      RECT 6.640 4.720 7.160 4.880 ;
      RECT 1.960 0.760 2.480 0.920 ;
      RECT 2.295 0.695 2.505 0.985 ;
      RECT 4.215 0.695 4.425 0.985 ;
      RECT 4.240 0.760 4.640 0.920 ;
      RECT 6.135 6.575 6.345 6.865 ;
      RECT 8.535 6.575 8.745 6.865 ;
      RECT 8.560 6.640 8.840 6.800 ;
      RECT 5.200 0.760 5.480 0.920 ;
      RECT 5.175 0.695 5.385 0.985 ;
      RECT 7.575 1.115 7.785 1.405 ;
      RECT 7.600 1.180 8.000 1.340 ;
      RECT 7.840 0.830 8.000 1.340 ;
      RECT 1.960 6.640 2.480 6.800 ;
      RECT 2.295 6.575 2.505 6.865 ;
      RECT 5.175 6.575 5.385 6.865 ;
      RECT 5.200 6.640 5.480 6.800 ;
      RECT 4.480 2.680 4.880 2.840 ;
      RECT 4.720 2.440 4.880 2.840 ;
      RECT 4.695 2.375 4.905 2.665 ;
      RECT 6.615 2.375 6.825 2.665 ;
      RECT 6.640 2.440 6.800 2.840 ;
      RECT 6.640 2.680 7.160 2.840 ;
      RECT 2.800 4.720 2.960 5.120 ;
      RECT 2.800 4.960 3.440 5.120 ;
      RECT 3.280 4.960 3.440 5.540 ;
      RECT 3.255 5.315 3.465 5.605 ;
      RECT 4.695 5.315 4.905 5.605 ;
      RECT 4.720 5.380 5.480 5.540 ;
      RECT 5.320 4.720 5.480 5.540 ;
      RECT 6.160 0.830 6.800 0.990 ;
      RECT 6.640 0.830 6.800 1.410 ;
      RECT 6.640 1.250 7.280 1.410 ;
      RECT 7.120 1.250 7.280 2.180 ;
      RECT 7.095 1.955 7.305 2.245 ;
      RECT 9.495 2.375 9.705 2.665 ;
      RECT 9.520 2.440 9.680 2.840 ;
      RECT 5.680 0.830 6.320 0.990 ;
      RECT 5.680 0.830 5.840 1.410 ;
      RECT 4.900 1.250 5.840 1.410 ;
      RECT 4.900 1.200 5.060 1.460 ;
      RECT 7.120 2.020 7.280 2.370 ;
      RECT 7.120 2.210 7.580 2.370 ;
      RECT 7.420 2.160 7.580 2.420 ;
      RECT 11.415 1.115 11.625 1.405 ;
      RECT 11.440 1.180 11.600 1.410 ;
      RECT 11.440 1.200 11.600 1.460 ;
      RECT 9.495 2.795 9.705 3.085 ;
      RECT 7.575 5.315 7.785 5.605 ;
      RECT 5.740 5.380 7.760 5.540 ;
      RECT 5.740 5.330 5.900 5.590 ;
      RECT 4.060 4.720 4.640 4.880 ;
      RECT 4.060 4.720 4.220 5.540 ;
      RECT 3.760 5.380 4.220 5.540 ;
      RECT 3.760 5.380 3.920 5.960 ;
      RECT 1.540 5.800 3.920 5.960 ;
      RECT 1.540 5.800 1.700 6.380 ;
      RECT 1.120 6.220 1.700 6.380 ;
      RECT 1.120 6.220 1.280 6.730 ;
      RECT 4.240 4.540 4.400 4.880 ;
      RECT 4.215 4.475 4.425 4.765 ;
      RECT 3.735 2.795 3.945 3.085 ;
      RECT 3.760 2.210 3.920 3.020 ;
      RECT 3.760 2.210 4.220 2.370 ;
      RECT 4.060 2.160 4.220 2.420 ;
      RECT 4.060 2.210 4.400 2.370 ;
      RECT 4.240 2.020 4.400 2.370 ;
      RECT 4.215 1.955 4.425 2.245 ;
      RECT 8.055 1.535 8.265 1.825 ;
      RECT 8.080 1.600 8.420 1.760 ;
      RECT 8.260 1.250 8.420 1.760 ;
      RECT 8.260 1.200 8.420 1.460 ;
      RECT 8.260 1.600 10.640 1.760 ;
      RECT 10.480 1.600 10.640 2.180 ;
      RECT 10.480 2.020 10.940 2.180 ;
      RECT 10.780 1.970 10.940 2.230 ;
      RECT 2.380 5.750 2.540 6.010 ;
      RECT 1.280 0.780 1.335 0.985 ;
      RECT 2.120 0.780 2.295 0.985 ;
      RECT 4.425 0.780 4.480 0.985 ;
      RECT 7.625 0.995 8.000 1.160 ;
      RECT 1.280 2.560 1.360 3.160 ;
      RECT 4.640 2.630 4.720 2.840 ;
      RECT 4.640 2.630 4.695 2.890 ;
      RECT 6.825 2.630 7.000 2.890 ;
      RECT 1.280 4.475 1.335 4.765 ;
      RECT 2.120 4.670 2.295 4.930 ;
      RECT 3.465 4.475 3.640 4.765 ;
      RECT 4.400 4.540 4.480 4.880 ;
      RECT 4.425 4.475 4.480 4.765 ;
      RECT 6.825 4.670 7.000 4.930 ;
      RECT 8.000 4.720 8.080 4.930 ;
      RECT 8.000 4.670 8.080 4.880 ;
      RECT 0.280 6.445 0.440 6.570 ;
      RECT 2.120 6.575 2.295 6.780 ;
      RECT 3.280 6.445 3.465 6.570 ;
      RECT 1.520 1.250 1.540 1.460 ;
      RECT 8.420 6.220 8.560 6.380 ;
      RECT 8.240 6.150 8.260 6.310 ;
      RECT 2.295 4.880 2.480 4.895 ;
      RECT 6.640 4.880 6.825 4.895 ;
      RECT 7.785 1.115 7.840 1.340 ;
      RECT 6.640 2.665 6.825 2.680 ;
      RECT 7.280 2.160 7.420 2.420 ;
      RECT 9.495 2.665 9.705 2.795 ;
      RECT 3.920 2.210 4.060 2.420 ;
      RECT 10.640 1.970 10.780 2.180 ;
      RECT 9.015 1.955 9.260 2.325 ;
      RECT 9.495 6.520 9.705 6.950 ;
      RECT 7.000 0.695 7.305 0.995 ;
      RECT 9.495 0.695 9.705 1.125 ;
      RECT 6.135 6.520 6.345 6.950 ;
      RECT 11.415 1.115 11.625 1.545 ;
    LAYER Metal2 ;
      RECT 1.295 0.740 1.585 0.940 ;
      RECT 1.340 0.740 1.540 1.780 ;
      RECT 1.340 1.580 2.980 1.780 ;
      RECT 2.735 1.580 3.025 1.780 ;
      RECT 3.695 1.580 3.985 1.780 ;
      RECT 3.740 1.580 6.340 1.780 ;
      RECT 6.095 1.580 6.385 1.780 ;
      RECT 2.735 2.840 3.025 3.040 ;
      RECT 2.780 2.840 2.980 4.300 ;
      RECT 0.860 4.100 2.980 4.300 ;
      RECT 0.860 4.100 1.060 5.560 ;
      RECT 0.815 5.360 1.105 5.560 ;
      RECT 6.575 6.200 6.865 6.400 ;
      RECT 6.620 6.200 9.700 6.400 ;
      RECT 9.500 6.200 9.700 6.820 ;
      RECT 9.455 6.620 9.745 6.820 ;
      RECT 8.015 4.520 8.305 4.720 ;
      RECT 8.060 3.260 8.260 4.720 ;
      RECT 8.060 3.260 9.220 3.460 ;
      RECT 9.020 2.000 9.220 3.460 ;
      RECT 8.975 2.000 9.265 2.200 ;
      RECT 7.055 0.740 7.345 0.940 ;
      RECT 7.100 0.740 9.700 0.940 ;
      RECT 9.455 0.740 9.745 0.940 ;
      RECT 0.335 6.200 0.625 6.400 ;
      RECT 0.380 6.200 3.460 6.400 ;
      RECT 3.215 6.200 3.505 6.400 ;
      RECT 6.095 2.840 6.385 3.040 ;
      RECT 6.140 2.840 8.740 3.040 ;
      RECT 8.495 2.840 8.785 3.040 ;
      RECT 1.295 4.520 1.585 4.720 ;
      RECT 1.340 4.520 3.460 4.720 ;
      RECT 3.215 4.520 3.505 4.720 ;
      RECT 0.335 1.160 0.625 1.360 ;
      RECT 0.380 1.160 0.580 2.620 ;
      RECT 0.380 2.420 2.020 2.620 ;
      RECT 1.775 2.420 2.065 2.620 ;
      RECT 8.975 4.520 9.265 4.720 ;
      RECT 9.020 4.520 9.220 5.560 ;
      RECT 9.020 5.360 10.660 5.560 ;
      RECT 10.415 5.360 10.705 5.560 ;
      RECT 0.815 2.000 1.105 2.200 ;
      RECT 0.860 2.000 3.460 2.200 ;
      RECT 3.215 2.000 3.505 2.200 ;
      RECT 3.260 2.000 3.460 2.620 ;
      RECT 3.260 2.420 4.420 2.620 ;
      RECT 4.220 2.420 4.420 3.460 ;
      RECT 4.220 3.260 4.900 3.460 ;
      RECT 4.700 3.260 4.900 4.720 ;
      RECT 4.700 4.520 7.300 4.720 ;
      RECT 7.100 4.520 7.300 5.980 ;
      RECT 7.055 5.780 7.345 5.980 ;
      RECT 7.100 5.780 9.700 5.980 ;
      RECT 9.455 5.780 9.745 5.980 ;
      RECT 2.255 4.940 2.545 5.140 ;
      RECT 2.300 4.940 6.820 5.140 ;
      RECT 6.575 4.940 6.865 5.140 ;
      RECT 2.255 0.740 2.545 0.940 ;
      RECT 2.300 0.740 4.420 0.940 ;
      RECT 4.175 0.740 4.465 0.940 ;
      RECT 6.095 6.620 6.385 6.820 ;
      RECT 6.140 6.620 8.740 6.820 ;
      RECT 8.495 6.620 8.785 6.820 ;
      RECT 5.135 0.740 5.425 0.940 ;
      RECT 5.180 0.740 6.820 0.940 ;
      RECT 6.620 0.740 6.820 1.360 ;
      RECT 6.620 1.160 7.780 1.360 ;
      RECT 7.535 1.160 7.825 1.360 ;
      RECT 2.255 6.620 2.545 6.820 ;
      RECT 2.300 6.620 5.380 6.820 ;
      RECT 5.135 6.620 5.425 6.820 ;
      RECT 4.655 2.420 4.945 2.620 ;
      RECT 4.700 2.420 6.820 2.620 ;
      RECT 6.575 2.420 6.865 2.620 ;
      RECT 3.215 5.360 3.505 5.560 ;
      RECT 3.260 5.360 4.900 5.560 ;
      RECT 4.655 5.360 4.945 5.560 ;
      RECT 7.055 2.000 7.345 2.200 ;
      RECT 7.100 2.000 8.740 2.200 ;
      RECT 8.540 1.580 8.740 2.200 ;
      RECT 8.540 1.580 9.700 1.780 ;
      RECT 9.500 1.580 9.700 2.620 ;
      RECT 9.455 2.420 9.745 2.620 ;
      RECT 9.500 1.580 11.620 1.780 ;
      RECT 11.420 1.160 11.620 1.780 ;
      RECT 11.375 1.160 11.665 1.360 ;
      RECT 9.455 2.840 9.745 3.040 ;
      RECT 9.500 2.840 9.700 4.300 ;
      RECT 8.540 4.100 9.700 4.300 ;
      RECT 8.540 4.100 8.740 5.140 ;
      RECT 7.580 4.940 8.740 5.140 ;
      RECT 7.580 4.940 7.780 5.560 ;
      RECT 7.535 5.360 7.825 5.560 ;
      RECT 4.175 4.520 4.465 4.720 ;
      RECT 4.220 3.680 4.420 4.720 ;
      RECT 3.740 3.680 4.420 3.880 ;
      RECT 3.740 2.840 3.940 3.880 ;
      RECT 3.695 2.840 3.985 3.040 ;
      RECT 4.175 2.000 4.465 2.200 ;
      RECT 4.220 2.000 6.820 2.200 ;
      RECT 6.620 1.580 6.820 2.200 ;
      RECT 6.620 1.580 8.260 1.780 ;
      RECT 8.015 1.580 8.305 1.780 ;
  END
END thx_sdtlat_1

END LIBRARY
