VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootstrap_sh
  CLASS BLOCK ;
  FOREIGN bootstrap_sh ;
  ORIGIN 6.230 4.565 ;
  SIZE 79.170 BY 46.210 ;
  SYMMETRY X Y ;
  PIN vin
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 43.115 41.145 45.335 41.645 ;
    END
  END vin
  PIN vout
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 49.910 -4.565 50.190 -4.065 ;
    END
  END vout
  PIN clk
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT -2.670 41.145 -2.390 41.645 ;
    END
  END clk
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT -3.470 41.145 -3.190 41.645 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT -4.270 41.145 -3.990 41.645 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 49.450 -3.940 49.450 20.265 -1.930 20.265 -1.930 -3.530 -1.520 -3.530 -1.520 19.855 49.040 19.855 49.040 -3.530 -1.520 -3.530 -1.930 -3.530 -1.930 -3.940 ;
      RECT 13.730 18.345 17.490 18.595 ;
      RECT 15.110 17.105 15.975 17.275 ;
      RECT 15.510 0.840 15.680 16.810 ;
      RECT 15.940 0.840 16.110 16.810 ;
      RECT 22.815 13.105 23.855 13.275 ;
      RECT 0.185 13.105 1.050 13.275 ;
      RECT 1.955 13.105 2.820 13.275 ;
      RECT 2.785 0.880 2.955 12.770 ;
      RECT 2.355 0.880 2.525 12.770 ;
      RECT 0.585 0.880 0.755 12.770 ;
      RECT 23.995 0.880 24.165 12.770 ;
      RECT 23.215 0.880 23.385 12.770 ;
      RECT 1.015 0.880 1.185 12.770 ;
      RECT 26.850 10.345 29.330 10.595 ;
      RECT 5.495 9.105 6.360 9.275 ;
      RECT 26.750 9.105 27.715 9.275 ;
      RECT 5.895 0.920 6.065 8.730 ;
      RECT 27.150 0.920 27.320 8.730 ;
      RECT 27.780 0.920 27.950 8.730 ;
      RECT 6.325 0.920 6.495 8.730 ;
      POLYGON 47.050 -1.540 47.050 6.975 34.760 6.975 34.760 -1.130 35.170 -1.130 35.170 6.565 46.640 6.565 46.640 -1.130 35.170 -1.130 34.760 -1.130 34.760 -1.540 ;
      RECT 40.525 5.105 41.390 5.275 ;
      RECT 40.925 0.960 41.095 4.690 ;
      RECT 41.355 0.960 41.525 4.690 ;
      RECT 42.450 3.105 45.240 3.275 ;
      RECT 38.600 3.105 39.465 3.275 ;
      RECT 44.140 0.810 44.310 2.840 ;
      RECT 45.430 0.810 45.600 2.840 ;
      RECT 43.710 0.810 43.880 2.840 ;
      RECT 39.000 0.810 39.170 2.840 ;
      RECT 44.570 0.810 44.740 2.840 ;
      RECT 42.850 0.810 43.020 2.840 ;
      RECT 39.430 0.810 39.600 2.840 ;
      RECT 43.280 0.810 43.450 2.840 ;
      RECT 45.000 0.810 45.170 2.840 ;
      RECT 36.675 2.105 37.540 2.275 ;
      RECT 37.075 0.820 37.245 1.830 ;
      RECT 37.505 0.820 37.675 1.830 ;
      RECT 36.670 -0.085 37.680 0.085 ;
      RECT 42.500 -0.085 45.550 0.085 ;
      RECT 38.595 -0.085 39.605 0.085 ;
      RECT 40.520 -0.085 41.530 0.085 ;
      RECT 9.035 3.105 9.900 3.275 ;
      RECT 28.430 3.105 29.295 3.275 ;
      RECT 29.260 0.810 29.430 2.840 ;
      RECT 28.830 0.810 29.000 2.840 ;
      RECT 9.435 0.810 9.605 2.840 ;
      RECT 9.865 0.810 10.035 2.840 ;
      RECT 7.265 2.105 8.130 2.275 ;
      RECT 13.630 2.105 14.495 2.275 ;
      RECT 10.805 2.105 11.670 2.275 ;
      RECT 3.725 2.105 4.590 2.275 ;
      RECT 20.175 2.105 21.215 2.275 ;
      RECT 16.590 2.105 17.455 2.275 ;
      RECT 17.420 0.820 17.590 1.830 ;
      RECT 11.205 0.820 11.375 1.830 ;
      RECT 20.575 0.820 20.745 1.830 ;
      RECT 21.355 0.820 21.525 1.830 ;
      RECT 4.555 0.820 4.725 1.830 ;
      RECT 16.990 0.820 17.160 1.830 ;
      RECT 11.635 0.820 11.805 1.830 ;
      RECT 4.125 0.820 4.295 1.830 ;
      RECT 7.665 0.820 7.835 1.830 ;
      RECT 14.030 0.820 14.200 1.830 ;
      RECT 14.460 0.820 14.630 1.830 ;
      RECT 8.095 0.820 8.265 1.830 ;
      RECT 28.425 -0.085 29.435 0.085 ;
      RECT 26.845 -0.085 27.855 0.085 ;
      RECT 22.815 -0.085 24.165 0.085 ;
      RECT 20.175 -0.085 21.525 0.085 ;
      RECT 5.490 -0.085 6.500 0.085 ;
      RECT 15.105 -0.085 16.115 0.085 ;
      RECT 13.625 -0.085 14.635 0.085 ;
      RECT 10.800 -0.085 11.810 0.085 ;
      RECT 9.030 -0.085 10.040 0.085 ;
      RECT 7.260 -0.085 8.270 0.085 ;
      RECT 16.585 -0.085 17.595 0.085 ;
      RECT 0.180 -0.085 1.190 0.085 ;
      RECT 3.720 -0.085 4.730 0.085 ;
      RECT 1.950 -0.085 2.960 0.085 ;
    LAYER met1 ;
      POLYGON 49.450 -3.940 49.450 20.265 -1.930 20.265 -1.930 -3.530 -1.520 -3.530 -1.520 19.855 49.040 19.855 49.040 -3.530 -1.520 -3.530 -1.930 -3.530 -1.930 -3.940 ;
      POLYGON 16.140 17.490 16.185 17.490 16.185 17.750 16.140 17.750 16.140 17.765 15.910 17.765 15.910 17.750 15.865 17.750 15.865 17.490 15.910 17.490 15.910 0.940 16.140 0.940 ;
      RECT 14.835 17.045 15.340 17.335 ;
      POLYGON 15.710 0.300 15.755 0.300 15.755 0.560 15.710 0.560 15.710 16.710 15.480 16.710 15.480 0.560 15.435 0.560 15.435 0.300 15.480 0.300 15.480 0.285 15.710 0.285 ;
      POLYGON 1.215 13.490 1.260 13.490 1.260 13.750 1.215 13.750 1.215 13.765 0.985 13.765 0.985 13.750 0.940 13.750 0.940 13.490 0.985 13.490 0.985 0.920 1.215 0.920 ;
      POLYGON 24.195 13.490 24.240 13.490 24.240 13.750 24.195 13.750 24.195 13.765 23.965 13.765 23.965 13.750 23.920 13.750 23.920 13.490 23.965 13.490 23.965 0.920 24.195 0.920 ;
      POLYGON 2.985 13.490 3.030 13.490 3.030 13.750 2.985 13.750 2.985 13.765 2.755 13.765 2.755 13.750 2.710 13.750 2.710 13.490 2.755 13.490 2.755 0.920 2.985 0.920 ;
      RECT -0.090 13.045 0.415 13.335 ;
      RECT 1.680 13.045 2.185 13.335 ;
      RECT 22.540 13.045 23.045 13.335 ;
      POLYGON 2.555 0.300 2.600 0.300 2.600 0.560 2.555 0.560 2.555 12.730 2.325 12.730 2.325 0.560 2.280 0.560 2.280 0.300 2.325 0.300 2.325 0.285 2.555 0.285 ;
      POLYGON 0.785 0.300 0.830 0.300 0.830 0.560 0.785 0.560 0.785 12.730 0.555 12.730 0.555 0.560 0.510 0.560 0.510 0.300 0.555 0.300 0.555 0.285 0.785 0.285 ;
      POLYGON 23.415 0.300 23.460 0.300 23.460 0.560 23.415 0.560 23.415 12.730 23.185 12.730 23.185 0.560 23.140 0.560 23.140 0.300 23.185 0.300 23.185 0.285 23.415 0.285 ;
      POLYGON 6.525 9.490 6.570 9.490 6.570 9.750 6.525 9.750 6.525 9.765 6.295 9.765 6.295 9.750 6.250 9.750 6.250 9.490 6.295 9.490 6.295 0.900 6.525 0.900 ;
      POLYGON 27.980 9.490 28.025 9.490 28.025 9.750 27.980 9.750 27.980 9.765 27.750 9.765 27.750 9.750 27.705 9.750 27.705 9.490 27.750 9.490 27.750 0.900 27.980 0.900 ;
      RECT 5.220 9.045 5.725 9.335 ;
      RECT 26.475 9.045 26.980 9.335 ;
      POLYGON 27.350 0.300 27.395 0.300 27.395 0.560 27.350 0.560 27.350 8.750 27.120 8.750 27.120 0.560 27.075 0.560 27.075 0.300 27.120 0.300 27.120 0.285 27.350 0.285 ;
      POLYGON 6.095 0.300 6.140 0.300 6.140 0.560 6.095 0.560 6.095 8.750 5.865 8.750 5.865 0.560 5.820 0.560 5.820 0.300 5.865 0.300 5.865 0.285 6.095 0.285 ;
      POLYGON 47.050 -1.540 47.050 6.975 34.760 6.975 34.760 -1.130 35.170 -1.130 35.170 6.565 46.640 6.565 46.640 -1.130 35.170 -1.130 34.760 -1.130 34.760 -1.540 ;
      POLYGON 41.555 5.490 41.600 5.490 41.600 5.750 41.555 5.750 41.555 5.765 41.325 5.765 41.325 5.750 41.280 5.750 41.280 5.490 41.325 5.490 41.325 1.060 41.555 1.060 ;
      RECT 40.250 5.045 40.755 5.335 ;
      POLYGON 41.125 0.300 41.170 0.300 41.170 0.560 41.125 0.560 41.125 4.590 40.895 4.590 40.895 0.560 40.850 0.560 40.850 0.300 40.895 0.300 40.895 0.285 41.125 0.285 ;
      POLYGON 39.630 3.490 39.675 3.490 39.675 3.750 39.630 3.750 39.630 3.765 39.400 3.765 39.400 3.750 39.355 3.750 39.355 3.490 39.400 3.490 39.400 0.780 39.630 0.780 ;
      POLYGON 43.480 3.475 44.110 3.475 44.110 0.780 44.340 0.780 44.340 3.475 44.970 3.475 44.970 0.780 45.200 0.780 45.200 3.490 45.245 3.490 45.245 3.750 45.200 3.750 45.200 3.765 43.250 3.765 43.250 3.750 43.205 3.750 43.205 3.490 43.250 3.490 43.250 0.780 43.480 0.780 ;
      RECT 42.175 3.045 42.680 3.335 ;
      RECT 38.325 3.045 38.830 3.335 ;
      POLYGON 45.630 0.300 45.675 0.300 45.675 0.560 45.630 0.560 45.630 2.870 45.400 2.870 45.400 0.575 44.770 0.575 44.770 2.870 44.540 2.870 44.540 0.575 43.910 0.575 43.910 2.870 43.680 2.870 43.680 0.575 43.050 0.575 43.050 2.870 42.820 2.870 42.820 0.560 42.775 0.560 42.775 0.300 42.820 0.300 42.820 0.285 45.630 0.285 ;
      POLYGON 39.200 0.300 39.245 0.300 39.245 0.560 39.200 0.560 39.200 2.870 38.970 2.870 38.970 0.560 38.925 0.560 38.925 0.300 38.970 0.300 38.970 0.285 39.200 0.285 ;
      POLYGON 37.705 2.490 37.750 2.490 37.750 2.750 37.705 2.750 37.705 2.765 37.475 2.765 37.475 2.750 37.430 2.750 37.430 2.490 37.475 2.490 37.475 0.820 37.705 0.820 ;
      RECT 36.400 2.045 36.905 2.335 ;
      POLYGON 37.275 0.300 37.320 0.300 37.320 0.560 37.275 0.560 37.275 1.830 37.045 1.830 37.045 0.560 37.000 0.560 37.000 0.300 37.045 0.300 37.045 0.285 37.275 0.285 ;
      RECT 35.970 -0.145 45.660 0.145 ;
      POLYGON 29.460 3.490 29.505 3.490 29.505 3.750 29.460 3.750 29.460 3.765 29.230 3.765 29.230 3.750 29.185 3.750 29.185 3.490 29.230 3.490 29.230 0.780 29.460 0.780 ;
      POLYGON 10.065 3.490 10.110 3.490 10.110 3.750 10.065 3.750 10.065 3.765 9.835 3.765 9.835 3.750 9.790 3.750 9.790 3.490 9.835 3.490 9.835 0.780 10.065 0.780 ;
      RECT 28.155 3.045 28.660 3.335 ;
      RECT 8.760 3.045 9.265 3.335 ;
      POLYGON 9.635 0.300 9.680 0.300 9.680 0.560 9.635 0.560 9.635 2.870 9.405 2.870 9.405 0.560 9.360 0.560 9.360 0.300 9.405 0.300 9.405 0.285 9.635 0.285 ;
      POLYGON 29.030 0.300 29.075 0.300 29.075 0.560 29.030 0.560 29.030 2.870 28.800 2.870 28.800 0.560 28.755 0.560 28.755 0.300 28.800 0.300 28.800 0.285 29.030 0.285 ;
      POLYGON 14.660 2.490 14.705 2.490 14.705 2.750 14.660 2.750 14.660 2.765 14.430 2.765 14.430 2.750 14.385 2.750 14.385 2.490 14.430 2.490 14.430 0.820 14.660 0.820 ;
      POLYGON 21.555 2.490 21.600 2.490 21.600 2.750 21.555 2.750 21.555 2.765 21.325 2.765 21.325 2.750 21.280 2.750 21.280 2.490 21.325 2.490 21.325 0.820 21.555 0.820 ;
      POLYGON 8.295 2.490 8.340 2.490 8.340 2.750 8.295 2.750 8.295 2.765 8.065 2.765 8.065 2.750 8.020 2.750 8.020 2.490 8.065 2.490 8.065 0.820 8.295 0.820 ;
      POLYGON 11.835 2.490 11.880 2.490 11.880 2.750 11.835 2.750 11.835 2.765 11.605 2.765 11.605 2.750 11.560 2.750 11.560 2.490 11.605 2.490 11.605 0.820 11.835 0.820 ;
      POLYGON 17.620 2.490 17.665 2.490 17.665 2.750 17.620 2.750 17.620 2.765 17.390 2.765 17.390 2.750 17.345 2.750 17.345 2.490 17.390 2.490 17.390 0.820 17.620 0.820 ;
      POLYGON 4.755 2.490 4.800 2.490 4.800 2.750 4.755 2.750 4.755 2.765 4.525 2.765 4.525 2.750 4.480 2.750 4.480 2.490 4.525 2.490 4.525 0.820 4.755 0.820 ;
      RECT 3.450 2.045 3.955 2.335 ;
      RECT 13.355 2.045 13.860 2.335 ;
      RECT 16.315 2.045 16.820 2.335 ;
      RECT 6.990 2.045 7.495 2.335 ;
      RECT 19.900 2.045 20.405 2.335 ;
      RECT 10.530 2.045 11.035 2.335 ;
      POLYGON 7.865 0.300 7.910 0.300 7.910 0.560 7.865 0.560 7.865 1.830 7.635 1.830 7.635 0.560 7.590 0.560 7.590 0.300 7.635 0.300 7.635 0.285 7.865 0.285 ;
      POLYGON 17.190 0.300 17.235 0.300 17.235 0.560 17.190 0.560 17.190 1.830 16.960 1.830 16.960 0.560 16.915 0.560 16.915 0.300 16.960 0.300 16.960 0.285 17.190 0.285 ;
      POLYGON 11.405 0.300 11.450 0.300 11.450 0.560 11.405 0.560 11.405 1.830 11.175 1.830 11.175 0.560 11.130 0.560 11.130 0.300 11.175 0.300 11.175 0.285 11.405 0.285 ;
      POLYGON 20.775 0.300 20.820 0.300 20.820 0.560 20.775 0.560 20.775 1.830 20.545 1.830 20.545 0.560 20.500 0.560 20.500 0.300 20.545 0.300 20.545 0.285 20.775 0.285 ;
      POLYGON 14.230 0.300 14.275 0.300 14.275 0.560 14.230 0.560 14.230 1.830 14.000 1.830 14.000 0.560 13.955 0.560 13.955 0.300 14.000 0.300 14.000 0.285 14.230 0.285 ;
      POLYGON 4.325 0.300 4.370 0.300 4.370 0.560 4.325 0.560 4.325 1.830 4.095 1.830 4.095 0.560 4.050 0.560 4.050 0.300 4.095 0.300 4.095 0.285 4.325 0.285 ;
      RECT -0.520 -0.145 11.865 0.145 ;
      RECT 25.990 -0.145 29.490 0.145 ;
      RECT 19.410 -0.145 24.225 0.145 ;
      RECT 12.870 -0.145 17.650 0.145 ;
    LAYER met2 ;
      POLYGON -3.990 41.145 -4.270 41.145 -4.270 41.645 -4.990 41.645 -4.990 20.865 -3.990 20.865 ;
      RECT 43.115 31.615 45.335 41.145 ;
      RECT -2.670 22.480 -2.390 41.145 ;
      RECT -3.470 21.680 -3.190 41.145 ;
      RECT 37.020 0.270 37.300 30.050 ;
      RECT 9.810 3.460 10.090 30.050 ;
      RECT 41.300 5.460 41.580 30.050 ;
      RECT 4.070 0.270 4.350 30.050 ;
      RECT 39.375 3.460 39.655 29.250 ;
      RECT 40.870 0.270 41.150 29.250 ;
      RECT 36.000 -0.160 36.280 28.450 ;
      RECT 38.945 0.270 39.225 28.450 ;
      RECT 11.580 2.460 11.860 28.450 ;
      RECT 0.530 0.270 0.810 27.650 ;
      RECT 2.730 13.460 3.010 27.650 ;
      RECT 23.160 0.270 23.440 26.850 ;
      RECT 0.960 13.460 1.240 26.850 ;
      RECT 4.500 2.460 4.780 26.050 ;
      RECT 26.495 9.030 26.775 26.050 ;
      RECT 14.405 2.460 14.685 26.050 ;
      RECT 37.450 2.460 37.730 26.050 ;
      RECT 20.520 0.270 20.800 25.250 ;
      RECT 7.010 2.030 7.290 25.250 ;
      RECT 16.335 2.030 16.615 25.250 ;
      RECT 10.550 2.030 10.830 24.450 ;
      RECT 17.365 2.460 17.645 24.450 ;
      RECT 8.780 3.030 9.060 24.450 ;
      RECT 8.040 2.460 8.320 24.450 ;
      RECT 6.270 9.460 6.550 23.650 ;
      RECT 1.700 13.030 1.980 23.650 ;
      RECT 15.885 17.460 16.165 23.650 ;
      RECT 3.470 2.030 3.750 22.850 ;
      RECT 5.240 9.030 5.520 22.850 ;
      RECT 14.855 17.030 15.135 22.850 ;
      RECT 13.375 2.030 13.655 22.850 ;
      RECT -0.070 13.030 0.210 22.050 ;
      RECT 13.975 0.270 14.255 22.050 ;
      RECT 19.920 2.030 20.200 22.050 ;
      RECT 15.455 0.270 15.735 22.050 ;
      RECT 12.900 -0.160 13.180 22.050 ;
      RECT 46.200 6.610 46.480 22.050 ;
      RECT 28.775 0.270 29.055 22.050 ;
      RECT 22.560 13.030 22.840 22.050 ;
      RECT 16.935 0.270 17.215 22.050 ;
      RECT 7.610 0.270 7.890 21.250 ;
      RECT -1.360 19.900 -1.080 21.250 ;
      RECT 9.380 0.270 9.660 21.250 ;
      RECT -0.490 -0.160 -0.210 21.250 ;
      RECT 19.440 -0.160 19.720 21.250 ;
      RECT 11.150 0.270 11.430 21.250 ;
      RECT 2.300 0.270 2.580 21.250 ;
      RECT 5.840 0.270 6.120 21.250 ;
      RECT 23.940 13.435 24.220 13.805 ;
      RECT 27.725 9.435 28.005 9.805 ;
      RECT 28.175 3.030 28.455 6.450 ;
      RECT 21.300 2.460 21.580 6.450 ;
      RECT 36.420 2.030 36.700 6.450 ;
      RECT 38.345 3.030 38.625 6.450 ;
      RECT 40.270 5.030 40.550 6.450 ;
      RECT 42.195 3.030 42.475 6.450 ;
      RECT 26.020 -0.160 26.300 5.450 ;
      RECT 29.205 3.460 29.485 5.450 ;
      RECT 27.095 0.270 27.375 5.450 ;
      RECT 43.225 3.435 43.505 3.805 ;
      RECT 44.945 3.435 45.225 3.805 ;
      RECT 44.085 3.435 44.365 3.805 ;
      POLYGON 50.190 1.070 42.795 1.070 42.795 0.270 49.910 0.270 49.910 -4.065 50.190 -4.065 ;
    LAYER met3 ;
      POLYGON 72.440 41.145 50.800 41.145 50.800 30.065 3.960 30.065 3.960 29.665 50.800 29.665 50.800 20.865 72.440 20.865 ;
      POLYGON 51.800 -0.710 68.090 -0.710 68.090 15.220 50.800 15.220 50.800 -2.440 -4.730 -2.440 -4.730 39.645 -4.090 39.645 -4.090 40.645 -5.730 40.645 -5.730 -3.940 51.800 -3.940 ;
      RECT 43.115 31.615 45.335 32.115 ;
      POLYGON 27.830 30.465 50.350 30.465 50.350 30.865 27.830 30.865 27.830 30.915 27.330 30.915 27.330 30.415 27.830 30.415 ;
      POLYGON 44.965 29.315 43.115 29.315 43.115 29.265 39.265 29.265 39.265 28.865 43.115 28.865 43.115 28.815 44.965 28.815 ;
      RECT 11.470 28.065 39.335 28.465 ;
      RECT 0.420 27.265 3.120 27.665 ;
      RECT 0.850 26.465 23.550 26.865 ;
      RECT 4.390 25.665 37.840 26.065 ;
      RECT 6.900 24.865 20.910 25.265 ;
      RECT 7.930 24.065 17.755 24.465 ;
      RECT 1.590 23.265 16.275 23.665 ;
      RECT -2.780 22.465 15.245 22.865 ;
      RECT -3.580 21.665 46.590 22.065 ;
      RECT -4.380 20.865 19.830 21.265 ;
      POLYGON 42.535 6.465 29.390 6.465 29.390 9.820 28.115 9.820 28.115 9.870 27.615 9.870 27.615 9.370 28.115 9.370 28.115 9.420 28.990 9.420 28.990 6.465 25.610 6.465 25.610 13.820 24.330 13.820 24.330 13.870 23.830 13.870 23.830 13.370 24.330 13.370 24.330 13.420 25.210 13.420 25.210 6.465 21.240 6.465 21.240 6.065 42.535 6.065 ;
      POLYGON 27.830 5.065 29.595 5.065 29.595 5.465 27.830 5.465 27.830 5.515 27.330 5.515 27.330 5.465 25.910 5.465 25.910 5.065 27.330 5.065 27.330 5.015 27.830 5.015 ;
      RECT 44.835 3.370 45.335 3.870 ;
      RECT 43.975 3.370 44.475 3.870 ;
      RECT 43.115 3.370 43.615 3.870 ;
      RECT 49.800 0.180 50.300 1.080 ;
    LAYER met4 ;
      POLYGON 72.300 41.005 52.300 41.005 52.300 30.915 49.850 30.915 49.850 30.415 52.300 30.415 52.300 21.005 72.300 21.005 ;
      RECT 43.115 3.370 45.335 32.115 ;
      RECT 27.330 5.015 27.830 30.915 ;
      POLYGON 67.950 15.080 52.300 15.080 52.300 1.080 49.800 1.080 49.800 0.180 52.300 0.180 52.300 -0.570 67.950 -0.570 ;
  END
END bootstrap_sh

END LIBRARY
