VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_sdtdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_sdtdff_1 0 0 ;
  SIZE 28.320 BY 7.560 ;
  SYMMETRY X Y ;
  SITE thx_core_double ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 4.0500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 1.550 2.480 1.810 ;
        RECT 2.320 1.600 3.440 1.760 ;
        RECT 3.255 1.535 3.465 1.825 ;
        RECT 5.175 1.115 5.385 1.405 ;
        RECT 5.200 1.180 5.360 1.410 ;
        RECT 4.840 1.250 5.360 1.410 ;
        RECT 4.840 1.200 5.000 1.460 ;
        RECT 5.200 1.180 5.420 1.340 ;
        RECT 5.260 0.830 5.420 1.340 ;
        RECT 5.260 0.830 5.840 0.990 ;
        RECT 5.680 0.760 5.840 0.990 ;
        RECT 5.655 0.695 5.865 0.985 ;
        RECT 13.335 1.535 13.545 1.825 ;
        RECT 13.360 1.600 14.240 1.760 ;
        RECT 14.080 1.250 14.240 1.760 ;
        RECT 14.080 1.200 14.240 1.460 ;
        RECT 14.920 1.200 15.080 1.460 ;
        RECT 14.920 1.250 15.080 2.370 ;
        RECT 14.920 2.160 15.080 2.420 ;
        RECT 15.760 1.200 15.920 1.460 ;
        RECT 15.760 1.250 15.920 1.760 ;
        RECT 15.735 1.535 15.945 1.825 ;
        RECT 17.175 1.535 17.385 1.825 ;
        RECT 17.200 1.600 17.360 2.370 ;
        RECT 17.200 2.210 17.600 2.370 ;
        RECT 17.440 2.160 17.600 2.420 ;
        RECT 13.815 1.535 14.025 1.825 ;
        RECT 12.375 4.895 12.585 5.185 ;
        RECT 12.400 4.960 12.560 6.310 ;
        RECT 12.400 6.100 12.560 6.360 ;
        RECT 12.400 5.140 12.560 5.400 ;
        RECT 15.735 4.895 15.945 5.185 ;
        RECT 15.760 4.960 15.920 5.540 ;
        RECT 15.760 5.330 15.920 5.590 ;
        RECT 15.760 5.190 16.760 5.350 ;
        RECT 16.600 5.140 16.760 5.400 ;
        RECT 16.600 5.190 16.880 5.350 ;
        RECT 16.720 5.190 16.880 5.540 ;
        RECT 16.695 5.315 16.905 5.605 ;
        RECT 18.135 5.315 18.345 5.605 ;
        RECT 18.160 5.380 18.440 5.540 ;
        RECT 18.280 5.380 18.440 6.310 ;
        RECT 18.280 6.100 18.440 6.360 ;
        RECT 18.280 5.380 18.860 5.540 ;
        RECT 18.700 5.190 18.860 5.540 ;
        RECT 18.700 5.190 19.280 5.350 ;
        RECT 19.120 5.140 19.280 5.400 ;
        RECT 19.120 5.190 19.280 5.540 ;
        RECT 19.095 5.315 19.305 5.605 ;
        RECT 21.495 5.735 21.705 6.025 ;
        RECT 21.520 5.800 21.800 5.960 ;
        RECT 21.640 5.800 21.800 6.310 ;
        RECT 21.640 6.100 21.800 6.360 ;
        RECT 26.295 5.315 26.505 5.605 ;
        RECT 26.320 5.190 26.480 5.540 ;
        RECT 26.320 5.190 26.840 5.350 ;
        RECT 26.680 5.140 26.840 5.400 ;
        RECT 2.295 1.535 2.505 1.825 ;
        RECT 5.000 1.200 5.175 1.405 ;
        RECT 5.175 0.990 5.385 1.115 ;
        RECT 14.025 1.535 14.080 1.760 ;
        RECT 13.865 1.415 14.240 1.580 ;
        RECT 17.360 2.160 17.440 2.370 ;
        RECT 15.760 5.185 15.945 5.190 ;
        RECT 26.505 5.140 26.680 5.400 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 1.970 0.800 2.230 ;
        RECT 0.640 2.020 1.040 2.180 ;
        RECT 0.855 1.955 1.065 2.245 ;
        RECT 0.800 1.970 0.855 2.230 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5416 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 26.260 0.490 26.420 1.090 ;
        RECT 27.100 2.655 27.260 3.255 ;
        RECT 26.260 0.830 26.480 0.990 ;
        RECT 26.320 0.830 26.480 1.410 ;
        RECT 26.320 1.250 27.260 1.410 ;
        RECT 27.100 1.250 27.260 2.840 ;
        RECT 26.295 1.115 26.505 1.405 ;
        RECT 26.260 1.090 26.420 1.250 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 28.320 4.000 ;
        RECT 1.060 2.675 1.220 3.780 ;
        RECT 5.260 2.560 5.420 3.780 ;
        RECT 7.780 2.560 7.940 3.780 ;
        RECT 10.300 2.630 10.460 3.780 ;
        RECT 13.660 2.560 13.820 3.780 ;
        RECT 15.340 2.560 15.500 3.780 ;
        RECT 18.700 2.630 18.860 3.780 ;
        RECT 20.380 2.560 20.540 3.780 ;
        RECT 25.420 2.675 25.580 3.780 ;
        RECT 0.220 3.780 0.380 5.030 ;
        RECT 3.580 3.780 3.740 4.930 ;
        RECT 11.140 3.780 11.300 4.930 ;
        RECT 17.020 3.780 17.180 5.000 ;
        RECT 18.700 3.780 18.860 5.000 ;
        RECT 24.580 3.780 24.740 4.930 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 28.320 0.220 ;
        RECT 0.000 7.340 28.320 7.780 ;
        RECT 0.220 0.000 0.380 1.090 ;
        RECT 1.900 0.000 2.060 0.990 ;
        RECT 6.940 0.000 7.100 0.990 ;
        RECT 9.460 0.000 9.620 1.040 ;
        RECT 11.980 0.000 12.140 0.990 ;
        RECT 13.660 0.000 13.820 0.990 ;
        RECT 19.540 0.000 19.700 0.990 ;
        RECT 22.060 0.000 22.220 1.040 ;
        RECT 24.580 0.000 24.740 1.090 ;
        RECT 0.220 6.470 0.380 7.560 ;
        RECT 3.580 6.470 3.740 7.560 ;
        RECT 7.780 6.520 7.940 7.560 ;
        RECT 15.340 6.570 15.500 7.560 ;
        RECT 17.860 6.570 18.020 7.560 ;
        RECT 25.420 6.520 25.580 7.560 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.060 0.490 1.220 1.090 ;
      RECT 2.740 0.730 2.900 0.990 ;
      RECT 3.580 0.730 3.740 0.990 ;
      RECT 4.420 0.780 4.580 1.040 ;
      RECT 6.100 0.780 6.260 1.040 ;
      RECT 7.780 0.730 7.940 0.990 ;
      RECT 8.620 0.780 8.780 1.040 ;
      RECT 10.300 0.730 10.460 0.990 ;
      RECT 11.140 0.730 11.300 0.990 ;
      RECT 12.820 0.730 12.980 0.990 ;
      RECT 14.500 0.730 14.660 0.990 ;
      RECT 15.340 0.730 15.500 0.990 ;
      RECT 16.180 0.780 16.340 1.040 ;
      RECT 17.020 0.780 17.180 1.040 ;
      RECT 17.860 0.780 18.020 1.040 ;
      RECT 18.700 0.780 18.860 1.040 ;
      RECT 20.380 0.730 20.540 0.990 ;
      RECT 21.220 0.780 21.380 1.040 ;
      RECT 22.900 0.730 23.060 0.990 ;
      RECT 23.740 0.730 23.900 0.990 ;
      RECT 0.220 2.655 0.380 3.255 ;
      RECT 1.900 2.560 2.060 3.160 ;
      RECT 2.740 2.630 2.900 2.890 ;
      RECT 3.580 2.630 3.740 2.890 ;
      RECT 4.420 2.560 4.580 3.160 ;
      RECT 6.100 2.630 6.260 2.890 ;
      RECT 6.940 2.630 7.100 2.890 ;
      RECT 8.620 2.560 8.780 3.160 ;
      RECT 9.460 2.630 9.620 2.890 ;
      RECT 11.140 2.560 11.300 3.160 ;
      RECT 11.980 2.560 12.140 3.160 ;
      RECT 12.820 2.560 12.980 3.160 ;
      RECT 14.500 2.560 14.660 3.160 ;
      RECT 16.180 2.560 16.340 3.160 ;
      RECT 17.020 2.630 17.180 2.890 ;
      RECT 17.860 2.630 18.020 2.890 ;
      RECT 19.540 2.630 19.700 2.890 ;
      RECT 21.220 2.560 21.380 3.160 ;
      RECT 22.060 2.630 22.220 2.890 ;
      RECT 22.900 2.630 23.060 2.890 ;
      RECT 23.740 2.560 23.900 3.160 ;
      RECT 24.580 2.560 24.740 3.160 ;
      RECT 2.740 4.770 2.900 5.030 ;
      RECT 6.100 4.670 6.260 4.930 ;
      RECT 6.940 4.400 7.100 5.000 ;
      RECT 7.780 4.400 7.940 5.000 ;
      RECT 8.620 4.670 8.780 4.930 ;
      RECT 9.460 4.670 9.620 4.930 ;
      RECT 10.300 4.400 10.460 5.000 ;
      RECT 11.980 4.670 12.140 4.930 ;
      RECT 12.820 4.400 12.980 5.000 ;
      RECT 13.660 4.400 13.820 5.000 ;
      RECT 14.500 4.670 14.660 4.930 ;
      RECT 15.340 4.670 15.500 4.930 ;
      RECT 16.180 4.400 16.340 5.000 ;
      RECT 17.860 4.400 18.020 5.000 ;
      RECT 19.540 4.400 19.700 5.000 ;
      RECT 20.380 4.400 20.540 5.000 ;
      RECT 21.220 4.400 21.380 5.000 ;
      RECT 22.060 4.400 22.220 5.000 ;
      RECT 22.900 4.400 23.060 5.000 ;
      RECT 23.740 4.670 23.900 4.930 ;
      RECT 25.420 4.400 25.580 5.000 ;
      RECT 26.260 4.670 26.420 4.930 ;
      RECT 27.940 4.670 28.100 4.930 ;
      RECT 2.740 6.470 2.900 6.730 ;
      RECT 6.100 6.470 6.260 6.730 ;
      RECT 6.940 6.570 7.100 6.830 ;
      RECT 8.620 6.520 8.780 6.780 ;
      RECT 9.460 6.570 9.620 6.830 ;
      RECT 10.300 6.570 10.460 6.830 ;
      RECT 11.140 6.520 11.300 6.780 ;
      RECT 12.820 6.520 12.980 6.780 ;
      RECT 13.660 6.570 13.820 6.830 ;
      RECT 14.500 6.570 14.660 6.830 ;
      RECT 16.180 6.570 16.340 6.830 ;
      RECT 17.020 6.570 17.180 6.830 ;
      RECT 18.700 6.570 18.860 6.830 ;
      RECT 19.540 6.520 19.700 6.780 ;
      RECT 21.220 6.520 21.380 6.780 ;
      RECT 22.060 6.570 22.220 6.830 ;
      RECT 22.900 6.570 23.060 6.830 ;
      RECT 23.740 6.570 23.900 6.830 ;
      RECT 24.580 6.520 24.740 6.780 ;
      RECT 26.260 6.570 26.420 6.830 ;
      RECT 2.740 4.820 2.900 6.680 ;
      RECT 2.740 5.190 5.000 5.350 ;
      RECT 4.840 5.140 5.000 5.400 ;
      RECT 4.420 0.830 4.580 2.180 ;
      RECT 4.420 2.020 4.880 2.180 ;
      RECT 4.695 1.955 4.905 2.245 ;
      RECT 2.775 2.795 2.985 3.085 ;
      RECT 2.740 2.860 2.960 3.020 ;
      RECT 2.740 2.780 2.900 3.020 ;
      RECT 8.535 1.955 8.745 2.245 ;
      RECT 8.560 2.020 8.720 2.370 ;
      RECT 8.200 2.210 8.720 2.370 ;
      RECT 8.200 2.160 8.360 2.420 ;
      RECT 8.560 2.020 9.680 2.180 ;
      RECT 9.520 1.600 9.680 2.180 ;
      RECT 9.520 1.600 10.640 1.760 ;
      RECT 10.480 1.250 10.640 1.760 ;
      RECT 10.480 1.200 10.640 1.460 ;
      RECT 12.375 2.375 12.585 2.665 ;
      RECT 12.400 1.250 12.560 2.600 ;
      RECT 12.400 1.200 12.560 1.460 ;
      RECT 12.400 2.160 12.560 2.420 ;
      RECT 9.495 5.315 9.705 5.605 ;
      RECT 9.520 5.380 10.040 5.540 ;
      RECT 9.880 5.380 10.040 5.960 ;
      RECT 9.880 5.750 10.040 6.010 ;
      RECT 9.880 5.380 10.640 5.540 ;
      RECT 10.480 5.190 10.640 5.540 ;
      RECT 10.480 5.190 10.880 5.350 ;
      RECT 10.720 5.140 10.880 5.400 ;
      RECT 12.820 4.540 13.040 4.700 ;
      RECT 12.855 4.475 13.065 4.765 ;
      RECT 15.255 4.475 15.465 4.765 ;
      RECT 15.280 4.540 15.500 4.700 ;
      RECT 15.340 4.540 15.500 4.780 ;
      RECT 12.820 4.820 12.980 6.680 ;
      RECT 15.280 4.820 15.500 4.980 ;
      RECT 15.280 4.820 15.440 6.380 ;
      RECT 14.500 6.220 15.440 6.380 ;
      RECT 14.500 6.220 14.660 6.680 ;
      RECT 7.095 1.535 7.305 1.825 ;
      RECT 7.120 1.600 7.520 1.760 ;
      RECT 7.360 1.550 7.520 1.810 ;
      RECT 11.415 1.535 11.625 1.825 ;
      RECT 11.440 1.600 11.720 1.760 ;
      RECT 11.560 1.600 11.720 2.370 ;
      RECT 11.560 2.160 11.720 2.420 ;
      RECT 11.920 6.640 12.980 6.800 ;
      RECT 11.895 6.575 12.105 6.865 ;
      RECT 7.575 5.315 7.785 5.605 ;
      RECT 7.360 5.380 7.760 5.540 ;
      RECT 7.360 5.330 7.520 5.590 ;
      RECT 15.280 5.800 16.880 5.960 ;
      RECT 16.720 5.800 16.880 6.380 ;
      RECT 16.720 6.220 17.840 6.380 ;
      RECT 17.680 6.150 17.840 6.380 ;
      RECT 17.680 6.100 17.840 6.360 ;
      RECT 7.780 0.760 8.240 0.920 ;
      RECT 8.055 0.695 8.265 0.985 ;
      RECT 9.975 0.695 10.185 0.985 ;
      RECT 10.000 0.760 10.460 0.920 ;
      RECT 6.940 6.520 7.520 6.680 ;
      RECT 7.360 6.150 7.520 6.680 ;
      RECT 7.360 6.150 9.200 6.310 ;
      RECT 9.040 6.150 9.200 6.730 ;
      RECT 9.040 6.570 9.620 6.730 ;
      RECT 8.620 2.680 9.200 2.840 ;
      RECT 9.040 2.440 9.200 2.840 ;
      RECT 9.015 2.375 9.225 2.665 ;
      RECT 10.935 2.375 11.145 2.665 ;
      RECT 10.960 2.440 11.300 2.600 ;
      RECT 11.140 2.440 11.300 2.840 ;
      RECT 7.780 4.540 8.240 4.700 ;
      RECT 8.055 4.475 8.265 4.765 ;
      RECT 10.455 4.475 10.665 4.765 ;
      RECT 10.300 4.540 10.640 4.700 ;
      RECT 1.060 0.830 1.640 0.990 ;
      RECT 1.480 0.830 1.640 1.340 ;
      RECT 1.480 1.180 2.480 1.340 ;
      RECT 2.320 0.760 2.480 1.340 ;
      RECT 2.295 0.695 2.505 0.985 ;
      RECT 3.255 0.695 3.465 0.985 ;
      RECT 3.280 0.760 3.740 0.920 ;
      RECT 1.060 0.830 1.220 1.410 ;
      RECT 0.640 1.250 1.220 1.410 ;
      RECT 0.640 1.250 0.800 1.760 ;
      RECT 0.220 1.600 0.800 1.760 ;
      RECT 0.220 1.600 0.380 2.840 ;
      RECT 1.900 1.180 2.060 2.840 ;
      RECT 1.840 2.860 2.060 3.020 ;
      RECT 1.815 2.795 2.025 3.085 ;
      RECT 1.815 4.475 2.025 4.765 ;
      RECT 1.840 4.540 2.000 5.350 ;
      RECT 1.480 5.190 2.000 5.350 ;
      RECT 1.480 5.140 1.640 5.400 ;
      RECT 6.100 4.820 6.320 4.980 ;
      RECT 6.160 4.820 6.320 6.380 ;
      RECT 6.135 6.155 6.345 6.445 ;
      RECT 13.335 6.155 13.545 6.445 ;
      RECT 13.360 4.820 13.520 6.380 ;
      RECT 13.360 4.820 13.820 4.980 ;
      RECT 6.100 6.220 6.320 6.380 ;
      RECT 6.100 6.220 6.260 6.680 ;
      RECT 13.360 6.220 13.820 6.380 ;
      RECT 13.660 6.220 13.820 6.680 ;
      RECT 2.740 0.830 2.960 0.990 ;
      RECT 2.800 0.830 2.960 1.340 ;
      RECT 2.800 1.180 3.920 1.340 ;
      RECT 3.760 1.180 3.920 2.370 ;
      RECT 3.760 2.210 4.160 2.370 ;
      RECT 4.000 2.210 4.160 2.600 ;
      RECT 4.000 2.440 4.580 2.600 ;
      RECT 4.420 2.440 4.580 2.840 ;
      RECT 3.160 2.210 3.920 2.370 ;
      RECT 3.160 2.160 3.320 2.420 ;
      RECT 3.760 1.250 4.160 1.410 ;
      RECT 4.000 1.200 4.160 1.460 ;
      RECT 16.180 4.540 16.400 4.700 ;
      RECT 16.215 4.475 16.425 4.765 ;
      RECT 16.215 6.155 16.425 6.445 ;
      RECT 16.180 6.220 16.400 6.380 ;
      RECT 16.180 6.220 16.340 6.680 ;
      RECT 14.775 5.735 14.985 6.025 ;
      RECT 14.080 5.800 14.960 5.960 ;
      RECT 14.080 5.800 14.240 6.310 ;
      RECT 14.080 6.100 14.240 6.360 ;
      RECT 14.800 5.800 15.080 5.960 ;
      RECT 14.920 5.190 15.080 5.960 ;
      RECT 14.920 5.140 15.080 5.400 ;
      RECT 3.580 2.780 3.920 2.940 ;
      RECT 3.760 2.780 3.920 3.020 ;
      RECT 3.735 2.795 3.945 3.085 ;
      RECT 5.655 2.795 5.865 3.085 ;
      RECT 5.680 2.780 5.840 3.020 ;
      RECT 5.680 2.780 6.260 2.940 ;
      RECT 9.460 4.620 9.680 4.780 ;
      RECT 9.520 4.540 9.680 4.780 ;
      RECT 9.495 4.475 9.705 4.765 ;
      RECT 13.815 5.315 14.025 5.605 ;
      RECT 13.840 5.190 14.000 5.540 ;
      RECT 13.840 5.190 14.240 5.350 ;
      RECT 14.080 4.820 14.240 5.350 ;
      RECT 14.080 4.820 14.660 4.980 ;
      RECT 6.100 0.830 6.680 0.990 ;
      RECT 6.520 0.830 6.680 1.340 ;
      RECT 6.520 1.180 8.780 1.340 ;
      RECT 8.620 0.830 8.780 1.340 ;
      RECT 8.560 6.640 8.780 6.800 ;
      RECT 8.535 6.575 8.745 6.865 ;
      RECT 10.935 6.575 11.145 6.865 ;
      RECT 10.960 6.640 11.300 6.800 ;
      RECT 6.940 2.780 7.280 2.940 ;
      RECT 7.120 2.780 7.280 3.020 ;
      RECT 7.095 2.795 7.305 3.085 ;
      RECT 9.495 2.795 9.705 3.085 ;
      RECT 9.460 2.860 9.680 3.020 ;
      RECT 9.460 2.780 9.620 3.020 ;
      RECT 8.560 4.820 8.780 4.980 ;
      RECT 8.560 4.820 8.720 5.540 ;
      RECT 8.535 5.315 8.745 5.605 ;
      RECT 10.455 5.735 10.665 6.025 ;
      RECT 10.480 5.800 12.140 5.960 ;
      RECT 11.980 4.820 12.140 5.960 ;
      RECT 11.140 0.830 11.720 0.990 ;
      RECT 11.560 0.830 11.720 1.340 ;
      RECT 11.560 1.180 12.140 1.340 ;
      RECT 11.980 1.180 12.140 2.840 ;
      RECT 10.960 0.830 11.300 0.990 ;
      RECT 10.960 0.830 11.120 1.340 ;
      RECT 10.935 1.115 11.145 1.405 ;
      RECT 5.655 1.535 5.865 1.825 ;
      RECT 5.680 1.250 5.840 1.760 ;
      RECT 5.680 1.200 5.840 1.460 ;
      RECT 10.960 1.180 11.120 2.180 ;
      RECT 9.880 2.020 11.120 2.180 ;
      RECT 9.880 2.020 10.040 2.370 ;
      RECT 9.880 2.160 10.040 2.420 ;
      RECT 11.920 2.860 12.140 3.020 ;
      RECT 11.895 2.795 12.105 3.085 ;
      RECT 11.415 5.315 11.625 5.605 ;
      RECT 11.440 5.380 11.720 5.540 ;
      RECT 11.560 5.330 11.720 5.590 ;
      RECT 6.940 4.820 7.100 5.960 ;
      RECT 6.940 5.800 9.680 5.960 ;
      RECT 9.520 5.800 9.680 6.380 ;
      RECT 9.520 6.220 10.460 6.380 ;
      RECT 10.300 6.220 10.460 6.680 ;
      RECT 6.640 4.540 7.100 4.700 ;
      RECT 6.615 4.475 6.825 4.765 ;
      RECT 6.615 1.955 6.825 2.245 ;
      RECT 6.520 2.020 6.800 2.180 ;
      RECT 6.520 2.020 6.680 2.370 ;
      RECT 6.520 2.160 6.680 2.420 ;
      RECT 6.640 2.020 7.940 2.180 ;
      RECT 7.780 1.600 7.940 2.180 ;
      RECT 7.780 1.600 9.200 1.760 ;
      RECT 9.040 1.250 9.200 1.760 ;
      RECT 9.040 1.200 9.200 1.460 ;
      RECT 8.080 5.380 8.240 5.960 ;
      RECT 8.080 5.330 8.240 5.590 ;
      RECT 9.040 5.190 9.200 5.960 ;
      RECT 9.040 5.140 9.200 5.400 ;
      RECT 16.180 0.830 16.400 0.990 ;
      RECT 16.240 0.830 16.400 1.410 ;
      RECT 16.240 1.250 16.880 1.410 ;
      RECT 16.720 1.250 16.880 2.840 ;
      RECT 16.720 2.680 17.180 2.840 ;
      RECT 16.695 2.375 16.905 2.665 ;
      RECT 21.015 1.535 21.225 1.825 ;
      RECT 21.040 1.600 21.200 2.370 ;
      RECT 20.800 2.210 21.200 2.370 ;
      RECT 20.800 2.160 20.960 2.420 ;
      RECT 22.455 1.535 22.665 1.825 ;
      RECT 22.480 1.250 22.640 1.760 ;
      RECT 22.480 1.200 22.640 1.460 ;
      RECT 23.320 5.750 23.480 6.010 ;
      RECT 23.320 5.800 24.740 5.960 ;
      RECT 24.580 5.380 24.740 5.960 ;
      RECT 24.580 5.380 25.160 5.540 ;
      RECT 25.000 5.190 25.160 5.540 ;
      RECT 25.000 5.140 25.160 5.400 ;
      RECT 20.380 4.820 20.720 4.980 ;
      RECT 20.560 4.820 20.720 5.120 ;
      RECT 20.535 4.895 20.745 5.185 ;
      RECT 26.295 4.475 26.505 4.765 ;
      RECT 26.260 4.540 26.480 4.700 ;
      RECT 26.260 4.540 26.420 4.780 ;
      RECT 20.560 4.960 20.720 5.540 ;
      RECT 20.560 5.380 21.200 5.540 ;
      RECT 21.040 5.380 21.200 6.380 ;
      RECT 21.040 6.220 21.380 6.380 ;
      RECT 21.220 6.220 21.380 6.680 ;
      RECT 20.055 1.535 20.265 1.825 ;
      RECT 19.960 1.600 20.240 1.760 ;
      RECT 19.960 1.550 20.120 1.810 ;
      RECT 24.375 1.955 24.585 2.245 ;
      RECT 24.400 2.020 24.560 2.370 ;
      RECT 24.160 2.210 24.560 2.370 ;
      RECT 24.160 2.160 24.320 2.420 ;
      RECT 22.455 4.895 22.665 5.185 ;
      RECT 22.480 4.960 22.640 5.350 ;
      RECT 22.480 5.140 22.640 5.400 ;
      RECT 25.840 4.820 26.420 4.980 ;
      RECT 25.840 4.820 26.000 5.540 ;
      RECT 25.840 5.330 26.000 5.590 ;
      RECT 20.380 0.760 20.720 0.920 ;
      RECT 20.535 0.695 20.745 0.985 ;
      RECT 22.455 0.695 22.665 0.985 ;
      RECT 22.480 0.760 23.060 0.920 ;
      RECT 23.440 6.640 23.900 6.800 ;
      RECT 23.415 6.575 23.625 6.865 ;
      RECT 25.815 6.575 26.025 6.865 ;
      RECT 25.840 6.640 26.420 6.800 ;
      RECT 21.220 2.680 21.680 2.840 ;
      RECT 21.520 2.020 21.680 2.840 ;
      RECT 21.495 1.955 21.705 2.245 ;
      RECT 23.415 1.955 23.625 2.245 ;
      RECT 23.440 2.020 23.600 2.840 ;
      RECT 23.440 2.680 23.900 2.840 ;
      RECT 22.900 4.540 23.120 4.700 ;
      RECT 22.935 4.475 23.145 4.765 ;
      RECT 25.335 4.475 25.545 4.765 ;
      RECT 25.360 4.540 25.580 4.700 ;
      RECT 12.820 0.760 13.040 0.920 ;
      RECT 12.855 0.695 13.065 0.985 ;
      RECT 15.255 0.695 15.465 0.985 ;
      RECT 15.280 0.760 15.500 0.920 ;
      RECT 12.820 0.830 12.980 2.840 ;
      RECT 15.340 0.830 15.500 2.370 ;
      RECT 15.340 2.210 15.920 2.370 ;
      RECT 15.760 2.210 15.920 2.840 ;
      RECT 15.760 2.680 16.340 2.840 ;
      RECT 17.860 4.540 18.320 4.700 ;
      RECT 18.135 4.475 18.345 4.765 ;
      RECT 21.015 4.475 21.225 4.765 ;
      RECT 21.040 4.540 21.380 4.700 ;
      RECT 17.860 4.820 18.020 5.120 ;
      RECT 17.680 4.960 18.020 5.120 ;
      RECT 17.680 4.960 17.840 5.540 ;
      RECT 17.200 5.380 17.840 5.540 ;
      RECT 17.200 5.380 17.360 5.960 ;
      RECT 17.175 5.735 17.385 6.025 ;
      RECT 17.175 6.575 17.385 6.865 ;
      RECT 17.020 6.640 17.360 6.800 ;
      RECT 21.975 6.575 22.185 6.865 ;
      RECT 22.000 6.640 22.220 6.800 ;
      RECT 14.500 0.830 14.660 2.840 ;
      RECT 14.320 2.020 14.660 2.180 ;
      RECT 14.295 1.955 14.505 2.245 ;
      RECT 16.215 1.955 16.425 2.245 ;
      RECT 16.240 1.970 16.400 2.230 ;
      RECT 19.540 4.820 19.700 6.310 ;
      RECT 19.120 6.150 19.700 6.310 ;
      RECT 19.120 6.150 19.280 6.680 ;
      RECT 18.700 6.520 19.280 6.680 ;
      RECT 19.540 5.800 20.720 5.960 ;
      RECT 20.560 5.750 20.720 6.010 ;
      RECT 17.860 2.780 18.320 2.940 ;
      RECT 18.160 2.780 18.320 3.020 ;
      RECT 18.135 2.795 18.345 3.085 ;
      RECT 22.935 2.795 23.145 3.085 ;
      RECT 22.900 2.860 23.120 3.020 ;
      RECT 22.900 2.780 23.060 3.020 ;
      RECT 17.020 0.760 17.360 0.920 ;
      RECT 17.175 0.695 17.385 0.985 ;
      RECT 18.615 0.695 18.825 0.985 ;
      RECT 18.640 0.760 18.860 0.920 ;
      RECT 17.860 0.830 18.020 2.180 ;
      RECT 17.860 2.020 18.860 2.180 ;
      RECT 18.700 1.600 18.860 2.180 ;
      RECT 18.700 1.600 19.760 1.760 ;
      RECT 19.600 1.180 19.760 1.760 ;
      RECT 19.600 1.180 21.380 1.340 ;
      RECT 21.220 0.830 21.380 1.340 ;
      RECT 19.540 6.640 20.720 6.800 ;
      RECT 20.535 6.575 20.745 6.865 ;
      RECT 24.375 6.575 24.585 6.865 ;
      RECT 24.400 6.640 24.740 6.800 ;
      RECT 19.540 2.780 19.760 2.940 ;
      RECT 19.600 2.780 19.760 3.020 ;
      RECT 19.575 2.795 19.785 3.085 ;
      RECT 21.975 2.795 22.185 3.085 ;
      RECT 22.000 2.860 22.220 3.020 ;
      RECT 22.060 2.780 22.220 3.020 ;
      RECT 23.740 4.820 23.900 5.120 ;
      RECT 23.440 4.960 23.900 5.120 ;
      RECT 23.415 4.895 23.625 5.185 ;
      RECT 27.255 4.475 27.465 4.765 ;
      RECT 27.280 4.540 27.440 4.780 ;
      RECT 27.280 4.620 28.100 4.780 ;
      RECT 23.740 0.760 24.080 0.920 ;
      RECT 23.895 0.695 24.105 0.985 ;
      RECT 24.375 2.795 24.585 3.085 ;
      RECT 24.400 2.860 24.740 3.020 ;
      RECT 19.095 1.115 19.305 1.405 ;
      RECT 19.120 1.180 19.280 1.410 ;
      RECT 18.280 1.250 19.280 1.410 ;
      RECT 18.280 1.200 18.440 1.460 ;
      RECT 19.575 1.955 19.785 2.245 ;
      RECT 19.540 2.020 19.760 2.180 ;
      RECT 19.540 2.020 19.700 2.370 ;
      RECT 19.120 2.210 19.700 2.370 ;
      RECT 19.120 2.160 19.280 2.420 ;
      RECT 25.815 0.695 26.025 0.985 ;
      RECT 25.840 0.760 26.000 1.410 ;
      RECT 25.840 1.200 26.000 1.460 ;
      RECT 19.540 2.210 20.120 2.370 ;
      RECT 19.960 2.160 20.120 2.420 ;
      RECT 19.960 5.330 20.120 5.590 ;
      RECT 19.960 5.380 20.240 5.540 ;
      RECT 20.055 5.315 20.265 5.605 ;
      RECT 22.935 5.315 23.145 5.605 ;
      RECT 22.960 5.380 24.320 5.540 ;
      RECT 24.160 5.190 24.320 5.540 ;
      RECT 24.160 5.140 24.320 5.400 ;
      RECT 22.060 4.820 22.220 6.380 ;
      RECT 22.060 6.220 22.640 6.380 ;
      RECT 22.480 6.220 22.640 6.680 ;
      RECT 22.480 6.520 23.060 6.680 ;
      RECT 22.000 4.540 22.220 4.700 ;
      RECT 21.975 4.475 22.185 4.765 ;
      RECT 22.455 2.375 22.665 2.665 ;
      RECT 22.480 2.210 22.640 2.600 ;
      RECT 22.000 2.210 22.640 2.370 ;
      RECT 22.000 1.250 22.160 2.370 ;
      RECT 21.640 1.250 22.160 1.410 ;
      RECT 21.640 1.200 21.800 1.460 ;
      RECT 22.480 2.160 22.640 2.420 ;
      RECT 22.480 2.210 23.120 2.370 ;
      RECT 22.960 1.600 23.120 2.370 ;
      RECT 22.960 1.600 25.160 1.760 ;
      RECT 25.000 1.250 25.160 1.760 ;
      RECT 25.000 1.200 25.160 1.460 ;
      RECT 25.000 1.600 25.160 2.180 ;
      RECT 25.000 2.020 25.580 2.180 ;
      RECT 25.420 2.020 25.580 2.370 ;
      RECT 25.420 2.210 26.840 2.370 ;
      RECT 26.680 2.160 26.840 2.420 ;
      RECT 22.900 6.520 23.120 6.680 ;
      RECT 22.960 6.220 23.120 6.680 ;
      RECT 22.960 6.220 23.900 6.380 ;
      RECT 23.740 6.150 23.900 6.380 ;
      RECT 23.740 6.150 25.160 6.310 ;
      RECT 25.000 6.100 25.160 6.360 ;
      RECT 25.000 6.150 27.440 6.310 ;
      RECT 27.280 5.190 27.440 6.310 ;
      RECT 27.280 5.190 27.680 5.350 ;
      RECT 27.520 5.140 27.680 5.400 ;
      RECT 3.465 0.730 3.580 0.985 ;
      RECT 7.940 0.730 8.055 0.985 ;
      RECT 10.185 0.730 10.300 0.985 ;
      RECT 11.140 0.990 11.300 1.115 ;
      RECT 16.880 2.630 17.020 2.840 ;
      RECT 16.905 2.630 17.020 2.890 ;
      RECT 18.020 2.780 18.160 3.020 ;
      RECT 18.020 2.630 18.135 2.890 ;
      RECT 21.380 2.560 21.520 2.840 ;
      RECT 23.600 2.560 23.740 2.840 ;
      RECT 6.825 4.475 6.940 4.765 ;
      RECT 7.940 4.475 8.055 4.765 ;
      RECT 13.520 4.820 13.660 5.000 ;
      RECT 18.020 4.475 18.135 4.765 ;
      RECT 17.840 4.960 17.860 5.540 ;
      RECT 20.540 4.960 20.560 5.540 ;
      RECT 23.625 4.670 23.740 4.930 ;
      RECT 13.385 6.425 13.820 6.590 ;
      RECT 21.040 6.370 21.380 6.530 ;
      RECT 23.625 6.575 23.740 6.830 ;
      RECT 4.580 1.955 4.695 2.180 ;
      RECT 8.360 2.160 8.535 2.245 ;
      RECT 9.705 5.380 9.880 5.605 ;
      RECT 10.640 5.380 10.720 5.540 ;
      RECT 10.640 5.190 10.720 5.400 ;
      RECT 15.280 4.765 15.465 4.820 ;
      RECT 7.305 1.550 7.360 1.810 ;
      RECT 7.520 5.330 7.575 5.590 ;
      RECT 9.015 2.665 9.200 2.680 ;
      RECT 13.545 6.220 13.660 6.445 ;
      RECT 3.920 1.180 4.000 1.340 ;
      RECT 3.920 1.200 4.000 1.460 ;
      RECT 14.025 5.315 14.080 5.605 ;
      RECT 10.935 0.990 11.145 1.115 ;
      RECT 6.800 4.605 6.965 4.980 ;
      RECT 20.960 2.160 21.040 2.370 ;
      RECT 26.295 4.765 26.505 4.820 ;
      RECT 24.320 2.160 24.375 2.420 ;
      RECT 17.995 4.605 18.160 4.980 ;
      RECT 23.625 4.895 23.740 5.120 ;
      RECT 19.785 2.160 19.960 2.420 ;
      RECT 22.480 6.380 23.060 6.520 ;
      RECT 22.455 2.370 22.640 2.375 ;
      RECT 22.480 2.370 22.665 2.375 ;
      RECT 27.440 5.190 27.520 5.400 ;
      RECT 10.960 1.065 11.300 1.230 ;
      RECT 17.840 4.605 17.995 4.980 ;
      RECT 8.535 6.520 8.780 6.890 ;
      RECT 11.415 5.315 11.720 5.615 ;
      RECT 19.960 1.535 20.265 1.835 ;
      RECT 21.975 6.570 22.220 6.940 ;
      RECT 16.215 1.815 16.425 2.245 ;
      RECT 18.615 0.695 18.860 1.065 ;
      RECT 19.960 5.315 20.265 5.615 ;
    LAYER Metal2 ;
      RECT 3.215 1.580 3.505 1.780 ;
      RECT 3.260 1.580 4.900 1.780 ;
      RECT 4.700 1.160 4.900 1.780 ;
      RECT 4.700 1.160 5.380 1.360 ;
      RECT 5.135 1.160 5.425 1.360 ;
      RECT 5.615 0.740 5.905 0.940 ;
      RECT 5.660 0.740 7.780 0.940 ;
      RECT 7.580 0.320 7.780 0.940 ;
      RECT 7.580 0.320 10.660 0.520 ;
      RECT 10.460 0.320 10.660 0.940 ;
      RECT 10.460 0.740 11.620 0.940 ;
      RECT 11.420 0.740 11.620 1.360 ;
      RECT 11.420 1.160 13.540 1.360 ;
      RECT 13.340 1.160 13.540 1.780 ;
      RECT 13.295 1.580 13.585 1.780 ;
      RECT 15.695 1.580 15.985 1.780 ;
      RECT 15.740 1.580 17.380 1.780 ;
      RECT 17.135 1.580 17.425 1.780 ;
      RECT 13.775 1.580 14.065 1.780 ;
      RECT 13.820 1.580 14.020 4.300 ;
      RECT 13.820 4.100 15.940 4.300 ;
      RECT 15.740 4.100 15.940 5.140 ;
      RECT 12.380 4.940 15.940 5.140 ;
      RECT 12.335 4.940 12.625 5.140 ;
      RECT 15.695 4.940 15.985 5.140 ;
      RECT 16.655 5.360 16.945 5.560 ;
      RECT 16.700 5.360 18.340 5.560 ;
      RECT 18.095 5.360 18.385 5.560 ;
      RECT 19.055 5.360 19.345 5.560 ;
      RECT 19.100 5.360 19.300 5.980 ;
      RECT 19.100 5.780 21.700 5.980 ;
      RECT 21.455 5.780 21.745 5.980 ;
      RECT 21.500 5.780 23.620 5.980 ;
      RECT 23.420 5.360 23.620 5.980 ;
      RECT 23.420 5.360 26.500 5.560 ;
      RECT 26.255 5.360 26.545 5.560 ;
      RECT 4.655 2.000 4.945 2.200 ;
      RECT 4.700 2.000 4.900 2.620 ;
      RECT 2.780 2.420 4.900 2.620 ;
      RECT 2.780 2.420 2.980 3.040 ;
      RECT 2.735 2.840 3.025 3.040 ;
      RECT 4.700 2.420 6.340 2.620 ;
      RECT 6.140 2.420 6.340 5.140 ;
      RECT 6.140 4.940 7.300 5.140 ;
      RECT 7.100 3.260 7.300 5.140 ;
      RECT 7.100 3.260 10.180 3.460 ;
      RECT 9.980 2.840 10.180 3.460 ;
      RECT 9.980 2.840 11.620 3.040 ;
      RECT 11.420 2.000 11.620 3.040 ;
      RECT 8.540 2.000 11.620 2.200 ;
      RECT 8.495 2.000 8.785 2.200 ;
      RECT 11.420 2.420 12.580 2.620 ;
      RECT 12.335 2.420 12.625 2.620 ;
      RECT 7.100 4.940 9.700 5.140 ;
      RECT 9.500 4.940 9.700 5.560 ;
      RECT 9.455 5.360 9.745 5.560 ;
      RECT 12.815 4.520 13.105 4.720 ;
      RECT 12.860 4.520 15.460 4.720 ;
      RECT 15.215 4.520 15.505 4.720 ;
      RECT 13.340 2.000 13.540 4.720 ;
      RECT 12.860 2.000 13.540 2.200 ;
      RECT 12.860 1.580 13.060 2.200 ;
      RECT 7.100 1.580 13.060 1.780 ;
      RECT 7.055 1.580 7.345 1.780 ;
      RECT 11.375 1.580 11.665 1.780 ;
      RECT 11.855 6.620 12.145 6.820 ;
      RECT 11.420 6.620 12.100 6.820 ;
      RECT 11.420 6.620 11.620 7.240 ;
      RECT 8.060 7.040 11.620 7.240 ;
      RECT 8.060 6.620 8.260 7.240 ;
      RECT 5.660 6.620 8.260 6.820 ;
      RECT 5.660 5.780 5.860 6.820 ;
      RECT 5.660 5.780 7.780 5.980 ;
      RECT 7.580 5.360 7.780 5.980 ;
      RECT 7.535 5.360 7.825 5.560 ;
      RECT 8.015 0.740 8.305 0.940 ;
      RECT 8.060 0.740 10.180 0.940 ;
      RECT 9.935 0.740 10.225 0.940 ;
      RECT 8.975 2.420 9.265 2.620 ;
      RECT 9.020 2.420 11.140 2.620 ;
      RECT 10.895 2.420 11.185 2.620 ;
      RECT 8.015 4.520 8.305 4.720 ;
      RECT 8.060 4.520 9.220 4.720 ;
      RECT 9.020 4.100 9.220 4.720 ;
      RECT 9.020 4.100 10.660 4.300 ;
      RECT 10.460 4.100 10.660 4.720 ;
      RECT 10.415 4.520 10.705 4.720 ;
      RECT 2.255 0.740 2.545 0.940 ;
      RECT 2.300 0.740 3.460 0.940 ;
      RECT 3.215 0.740 3.505 0.940 ;
      RECT 1.775 2.840 2.065 3.040 ;
      RECT 1.820 2.840 2.020 4.720 ;
      RECT 1.775 4.520 2.065 4.720 ;
      RECT 6.095 6.200 6.385 6.400 ;
      RECT 6.140 6.200 13.540 6.400 ;
      RECT 13.295 6.200 13.585 6.400 ;
      RECT 16.175 4.520 16.465 4.720 ;
      RECT 16.220 4.520 16.420 6.400 ;
      RECT 16.175 6.200 16.465 6.400 ;
      RECT 14.780 5.780 16.420 5.980 ;
      RECT 14.735 5.780 15.025 5.980 ;
      RECT 3.695 2.840 3.985 3.040 ;
      RECT 3.740 2.840 5.860 3.040 ;
      RECT 5.615 2.840 5.905 3.040 ;
      RECT 9.455 4.520 9.745 4.720 ;
      RECT 9.500 4.520 10.180 4.720 ;
      RECT 9.980 4.520 10.180 5.140 ;
      RECT 9.980 4.940 11.140 5.140 ;
      RECT 10.940 4.940 11.140 5.980 ;
      RECT 10.940 5.780 12.100 5.980 ;
      RECT 11.900 5.360 12.100 5.980 ;
      RECT 11.900 5.360 14.020 5.560 ;
      RECT 13.775 5.360 14.065 5.560 ;
      RECT 8.495 6.620 8.785 6.820 ;
      RECT 8.540 6.620 11.140 6.820 ;
      RECT 10.895 6.620 11.185 6.820 ;
      RECT 7.055 2.840 7.345 3.040 ;
      RECT 7.100 2.840 9.700 3.040 ;
      RECT 9.455 2.840 9.745 3.040 ;
      RECT 8.495 5.360 8.785 5.560 ;
      RECT 8.540 5.360 9.220 5.560 ;
      RECT 9.020 5.360 9.220 5.980 ;
      RECT 9.020 5.780 10.660 5.980 ;
      RECT 10.415 5.780 10.705 5.980 ;
      RECT 10.895 1.160 11.185 1.360 ;
      RECT 5.660 1.160 11.140 1.360 ;
      RECT 5.660 1.160 5.860 1.780 ;
      RECT 5.615 1.580 5.905 1.780 ;
      RECT 11.855 2.840 12.145 3.040 ;
      RECT 11.900 2.840 12.100 5.140 ;
      RECT 11.420 4.940 12.100 5.140 ;
      RECT 11.420 4.940 11.620 5.560 ;
      RECT 11.375 5.360 11.665 5.560 ;
      RECT 6.575 4.520 6.865 4.720 ;
      RECT 6.620 2.000 6.820 4.720 ;
      RECT 6.575 2.000 6.865 2.200 ;
      RECT 16.655 2.420 16.945 2.620 ;
      RECT 16.700 2.420 21.220 2.620 ;
      RECT 21.020 1.580 21.220 2.620 ;
      RECT 20.975 1.580 21.265 1.780 ;
      RECT 21.020 1.580 22.660 1.780 ;
      RECT 22.415 1.580 22.705 1.780 ;
      RECT 20.495 4.940 20.785 5.140 ;
      RECT 20.540 4.940 22.660 5.140 ;
      RECT 22.460 4.100 22.660 5.140 ;
      RECT 22.460 4.100 26.020 4.300 ;
      RECT 25.820 4.100 26.020 4.720 ;
      RECT 25.820 4.520 26.500 4.720 ;
      RECT 26.255 4.520 26.545 4.720 ;
      RECT 26.300 1.580 26.500 4.720 ;
      RECT 26.300 1.580 26.980 1.780 ;
      RECT 26.780 0.740 26.980 1.780 ;
      RECT 26.300 0.740 26.980 0.940 ;
      RECT 26.300 0.320 26.500 0.940 ;
      RECT 16.700 0.320 26.500 0.520 ;
      RECT 16.700 0.320 16.900 1.360 ;
      RECT 16.700 1.160 18.820 1.360 ;
      RECT 18.620 1.160 18.820 1.780 ;
      RECT 18.620 1.580 20.260 1.780 ;
      RECT 20.015 1.580 20.305 1.780 ;
      RECT 24.380 2.000 26.500 2.200 ;
      RECT 24.335 2.000 24.625 2.200 ;
      RECT 22.415 4.940 22.705 5.140 ;
      RECT 20.495 0.740 20.785 0.940 ;
      RECT 20.540 0.740 22.660 0.940 ;
      RECT 22.415 0.740 22.705 0.940 ;
      RECT 23.375 6.620 23.665 6.820 ;
      RECT 23.420 6.200 23.620 6.820 ;
      RECT 23.420 6.200 26.020 6.400 ;
      RECT 25.820 6.200 26.020 6.820 ;
      RECT 25.775 6.620 26.065 6.820 ;
      RECT 21.455 2.000 21.745 2.200 ;
      RECT 21.500 2.000 23.620 2.200 ;
      RECT 23.375 2.000 23.665 2.200 ;
      RECT 22.895 4.520 23.185 4.720 ;
      RECT 22.940 4.520 25.540 4.720 ;
      RECT 25.295 4.520 25.585 4.720 ;
      RECT 12.815 0.740 13.105 0.940 ;
      RECT 12.860 0.740 15.460 0.940 ;
      RECT 15.215 0.740 15.505 0.940 ;
      RECT 18.095 4.520 18.385 4.720 ;
      RECT 18.140 4.520 21.220 4.720 ;
      RECT 20.975 4.520 21.265 4.720 ;
      RECT 17.135 5.780 17.425 5.980 ;
      RECT 17.180 5.780 17.380 6.820 ;
      RECT 17.135 6.620 17.425 6.820 ;
      RECT 17.180 6.200 22.180 6.400 ;
      RECT 21.980 6.200 22.180 6.820 ;
      RECT 21.935 6.620 22.225 6.820 ;
      RECT 14.255 2.000 14.545 2.200 ;
      RECT 14.300 2.000 16.420 2.200 ;
      RECT 16.175 2.000 16.465 2.200 ;
      RECT 18.095 2.840 18.385 3.040 ;
      RECT 18.140 2.840 19.300 3.040 ;
      RECT 19.100 2.840 19.300 3.460 ;
      RECT 19.100 3.260 22.660 3.460 ;
      RECT 22.460 2.840 22.660 3.460 ;
      RECT 22.460 2.840 23.140 3.040 ;
      RECT 22.895 2.840 23.185 3.040 ;
      RECT 17.135 0.740 17.425 0.940 ;
      RECT 17.180 0.740 18.820 0.940 ;
      RECT 18.575 0.740 18.865 0.940 ;
      RECT 20.495 6.620 20.785 6.820 ;
      RECT 20.540 6.620 21.700 6.820 ;
      RECT 21.500 6.620 21.700 7.240 ;
      RECT 21.500 7.040 24.100 7.240 ;
      RECT 23.900 6.620 24.100 7.240 ;
      RECT 23.900 6.620 24.580 6.820 ;
      RECT 24.335 6.620 24.625 6.820 ;
      RECT 19.535 2.840 19.825 3.040 ;
      RECT 19.580 2.840 22.180 3.040 ;
      RECT 21.935 2.840 22.225 3.040 ;
      RECT 23.375 4.940 23.665 5.140 ;
      RECT 23.420 4.940 27.460 5.140 ;
      RECT 27.260 4.520 27.460 5.140 ;
      RECT 27.215 4.520 27.505 4.720 ;
      RECT 23.855 0.740 24.145 0.940 ;
      RECT 23.900 0.740 24.100 2.620 ;
      RECT 23.900 2.420 24.580 2.620 ;
      RECT 24.380 2.420 24.580 3.040 ;
      RECT 24.335 2.840 24.625 3.040 ;
      RECT 19.100 1.160 24.100 1.360 ;
      RECT 19.055 1.160 19.345 1.360 ;
      RECT 20.540 1.160 20.740 2.200 ;
      RECT 19.580 2.000 20.740 2.200 ;
      RECT 19.535 2.000 19.825 2.200 ;
      RECT 23.900 0.740 26.020 0.940 ;
      RECT 25.775 0.740 26.065 0.940 ;
      RECT 20.015 5.360 20.305 5.560 ;
      RECT 20.060 5.360 23.140 5.560 ;
      RECT 22.895 5.360 23.185 5.560 ;
      RECT 21.935 4.520 22.225 4.720 ;
      RECT 21.980 3.680 22.180 4.720 ;
      RECT 21.980 3.680 23.140 3.880 ;
      RECT 22.940 3.260 23.140 3.880 ;
      RECT 22.940 3.260 23.620 3.460 ;
      RECT 23.420 2.420 23.620 3.460 ;
      RECT 22.460 2.420 23.620 2.620 ;
      RECT 22.415 2.420 22.705 2.620 ;
      RECT 13.585 1.580 13.775 1.780 ;
  END
END thx_sdtdff_1

END LIBRARY
