VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootstrap_sh
  CLASS BLOCK ;
  FOREIGN bootstrap_sh ;
  ORIGIN 6.230 4.565 ;
  SIZE 77.980 BY 46.210 ;
  SYMMETRY X Y ;
  PIN vin
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 41.925 41.145 44.145 41.645 ;
    END
  END vin
  PIN vout
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 48.720 -4.565 49.000 -4.065 ;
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
      POLYGON 48.260 -3.940 48.260 20.265 -1.930 20.265 -1.930 -3.530 -1.520 -3.530 -1.520 19.855 47.850 19.855 47.850 -3.530 -1.520 -3.530 -1.930 -3.530 -1.930 -3.940 ;
      RECT 0.340 18.345 4.100 18.595 ;
      RECT 3.200 17.105 4.065 17.275 ;
      RECT 4.030 0.840 4.200 16.810 ;
      RECT 3.600 0.840 3.770 16.810 ;
      RECT 21.625 13.105 22.665 13.275 ;
      RECT 7.395 13.105 8.260 13.275 ;
      RECT 5.625 13.105 6.490 13.275 ;
      RECT 22.805 0.880 22.975 12.770 ;
      RECT 7.795 0.880 7.965 12.770 ;
      RECT 8.225 0.880 8.395 12.770 ;
      RECT 22.025 0.880 22.195 12.770 ;
      RECT 6.025 0.880 6.195 12.770 ;
      RECT 6.455 0.880 6.625 12.770 ;
      RECT 25.660 10.345 28.140 10.595 ;
      RECT 10.935 9.105 11.800 9.275 ;
      RECT 25.560 9.105 26.525 9.275 ;
      RECT 11.765 0.920 11.935 8.730 ;
      RECT 11.335 0.920 11.505 8.730 ;
      RECT 25.960 0.920 26.130 8.730 ;
      RECT 26.590 0.920 26.760 8.730 ;
      POLYGON 45.860 -1.540 45.860 6.975 33.570 6.975 33.570 -1.130 33.980 -1.130 33.980 6.565 45.450 6.565 45.450 -1.130 33.980 -1.130 33.570 -1.130 33.570 -1.540 ;
      RECT 39.335 5.105 40.200 5.275 ;
      RECT 40.165 0.960 40.335 4.690 ;
      RECT 39.735 0.960 39.905 4.690 ;
      RECT 37.410 3.105 38.275 3.275 ;
      RECT 41.260 3.105 44.050 3.275 ;
      RECT 42.090 0.810 42.260 2.840 ;
      RECT 37.810 0.810 37.980 2.840 ;
      RECT 38.240 0.810 38.410 2.840 ;
      RECT 43.380 0.810 43.550 2.840 ;
      RECT 42.950 0.810 43.120 2.840 ;
      RECT 43.810 0.810 43.980 2.840 ;
      RECT 44.240 0.810 44.410 2.840 ;
      RECT 42.520 0.810 42.690 2.840 ;
      RECT 41.660 0.810 41.830 2.840 ;
      RECT 35.485 2.105 36.350 2.275 ;
      RECT 35.885 0.820 36.055 1.830 ;
      RECT 36.315 0.820 36.485 1.830 ;
      RECT 35.480 -0.085 36.490 0.085 ;
      RECT 39.330 -0.085 40.340 0.085 ;
      RECT 41.310 -0.085 44.360 0.085 ;
      RECT 37.405 -0.085 38.415 0.085 ;
      RECT 27.240 3.105 28.105 3.275 ;
      RECT 16.325 3.105 17.190 3.275 ;
      RECT 27.640 0.810 27.810 2.840 ;
      RECT 28.070 0.810 28.240 2.840 ;
      RECT 16.725 0.810 16.895 2.840 ;
      RECT 17.155 0.810 17.325 2.840 ;
      RECT 9.165 2.105 10.030 2.275 ;
      RECT 1.720 2.105 2.585 2.275 ;
      RECT 18.095 2.105 18.960 2.275 ;
      RECT 0.240 2.105 1.105 2.275 ;
      RECT 18.925 0.820 19.095 1.830 ;
      RECT 0.640 0.820 0.810 1.830 ;
      RECT 2.120 0.820 2.290 1.830 ;
      RECT 2.550 0.820 2.720 1.830 ;
      RECT 9.565 0.820 9.735 1.830 ;
      RECT 9.995 0.820 10.165 1.830 ;
      RECT 18.495 0.820 18.665 1.830 ;
      RECT 1.070 0.820 1.240 1.830 ;
      RECT 12.705 1.525 15.175 1.695 ;
      RECT 15.385 0.865 15.555 1.205 ;
      RECT 13.105 0.865 13.275 1.205 ;
      RECT 27.235 -0.085 28.245 0.085 ;
      RECT 1.715 -0.085 2.725 0.085 ;
      RECT 25.655 -0.085 26.665 0.085 ;
      RECT 7.390 -0.085 8.400 0.085 ;
      RECT 9.160 -0.085 10.170 0.085 ;
      RECT 21.625 -0.085 22.975 0.085 ;
      RECT 18.090 -0.085 19.100 0.085 ;
      RECT 16.320 -0.085 17.330 0.085 ;
      RECT 5.620 -0.085 6.630 0.085 ;
      RECT 3.195 -0.085 4.205 0.085 ;
      RECT 12.775 -0.085 15.485 0.085 ;
      RECT 10.930 -0.085 11.940 0.085 ;
      RECT 0.235 -0.085 1.245 0.085 ;
    LAYER met1 ;
      POLYGON 48.260 -3.940 48.260 20.265 -1.930 20.265 -1.930 -3.530 -1.520 -3.530 -1.520 19.855 47.850 19.855 47.850 -3.530 -1.520 -3.530 -1.930 -3.530 -1.930 -3.940 ;
      POLYGON 4.230 17.490 4.275 17.490 4.275 17.750 4.230 17.750 4.230 17.765 4.000 17.765 4.000 17.750 3.955 17.750 3.955 17.490 4.000 17.490 4.000 0.940 4.230 0.940 ;
      RECT 2.925 17.045 3.430 17.335 ;
      POLYGON 3.800 0.300 3.845 0.300 3.845 0.560 3.800 0.560 3.800 16.710 3.570 16.710 3.570 0.560 3.525 0.560 3.525 0.300 3.570 0.300 3.570 0.285 3.800 0.285 ;
      POLYGON 6.655 13.490 6.700 13.490 6.700 13.750 6.655 13.750 6.655 13.765 6.425 13.765 6.425 13.750 6.380 13.750 6.380 13.490 6.425 13.490 6.425 0.920 6.655 0.920 ;
      POLYGON 8.425 13.490 8.470 13.490 8.470 13.750 8.425 13.750 8.425 13.765 8.195 13.765 8.195 13.750 8.150 13.750 8.150 13.490 8.195 13.490 8.195 0.920 8.425 0.920 ;
      POLYGON 23.005 13.490 23.050 13.490 23.050 13.750 23.005 13.750 23.005 13.765 22.775 13.765 22.775 13.750 22.730 13.750 22.730 13.490 22.775 13.490 22.775 0.920 23.005 0.920 ;
      RECT 7.120 13.045 7.625 13.335 ;
      RECT 21.350 13.045 21.855 13.335 ;
      RECT 5.350 13.045 5.855 13.335 ;
      POLYGON 6.225 0.300 6.270 0.300 6.270 0.560 6.225 0.560 6.225 12.730 5.995 12.730 5.995 0.560 5.950 0.560 5.950 0.300 5.995 0.300 5.995 0.285 6.225 0.285 ;
      POLYGON 22.225 0.300 22.270 0.300 22.270 0.560 22.225 0.560 22.225 12.730 21.995 12.730 21.995 0.560 21.950 0.560 21.950 0.300 21.995 0.300 21.995 0.285 22.225 0.285 ;
      POLYGON 7.995 0.300 8.040 0.300 8.040 0.560 7.995 0.560 7.995 12.730 7.765 12.730 7.765 0.560 7.720 0.560 7.720 0.300 7.765 0.300 7.765 0.285 7.995 0.285 ;
      POLYGON 26.790 9.490 26.835 9.490 26.835 9.750 26.790 9.750 26.790 9.765 26.560 9.765 26.560 9.750 26.515 9.750 26.515 9.490 26.560 9.490 26.560 0.900 26.790 0.900 ;
      POLYGON 11.965 9.490 12.010 9.490 12.010 9.750 11.965 9.750 11.965 9.765 11.735 9.765 11.735 9.750 11.690 9.750 11.690 9.490 11.735 9.490 11.735 0.900 11.965 0.900 ;
      RECT 25.285 9.045 25.790 9.335 ;
      RECT 10.660 9.045 11.165 9.335 ;
      POLYGON 11.535 0.300 11.580 0.300 11.580 0.560 11.535 0.560 11.535 8.750 11.305 8.750 11.305 0.560 11.260 0.560 11.260 0.300 11.305 0.300 11.305 0.285 11.535 0.285 ;
      POLYGON 26.160 0.300 26.205 0.300 26.205 0.560 26.160 0.560 26.160 8.750 25.930 8.750 25.930 0.560 25.885 0.560 25.885 0.300 25.930 0.300 25.930 0.285 26.160 0.285 ;
      POLYGON 45.860 -1.540 45.860 6.975 33.570 6.975 33.570 -1.130 33.980 -1.130 33.980 6.565 45.450 6.565 45.450 -1.130 33.980 -1.130 33.570 -1.130 33.570 -1.540 ;
      POLYGON 40.365 5.490 40.410 5.490 40.410 5.750 40.365 5.750 40.365 5.765 40.135 5.765 40.135 5.750 40.090 5.750 40.090 5.490 40.135 5.490 40.135 1.060 40.365 1.060 ;
      RECT 39.060 5.045 39.565 5.335 ;
      POLYGON 39.935 0.300 39.980 0.300 39.980 0.560 39.935 0.560 39.935 4.590 39.705 4.590 39.705 0.560 39.660 0.560 39.660 0.300 39.705 0.300 39.705 0.285 39.935 0.285 ;
      POLYGON 42.290 3.475 42.920 3.475 42.920 0.780 43.150 0.780 43.150 3.475 43.780 3.475 43.780 0.780 44.010 0.780 44.010 3.490 44.055 3.490 44.055 3.750 44.010 3.750 44.010 3.765 42.060 3.765 42.060 3.750 42.015 3.750 42.015 3.490 42.060 3.490 42.060 0.780 42.290 0.780 ;
      POLYGON 38.440 3.490 38.485 3.490 38.485 3.750 38.440 3.750 38.440 3.765 38.210 3.765 38.210 3.750 38.165 3.750 38.165 3.490 38.210 3.490 38.210 0.780 38.440 0.780 ;
      RECT 37.135 3.045 37.640 3.335 ;
      RECT 40.985 3.045 41.490 3.335 ;
      POLYGON 38.010 0.300 38.055 0.300 38.055 0.560 38.010 0.560 38.010 2.870 37.780 2.870 37.780 0.560 37.735 0.560 37.735 0.300 37.780 0.300 37.780 0.285 38.010 0.285 ;
      POLYGON 44.440 0.300 44.485 0.300 44.485 0.560 44.440 0.560 44.440 2.870 44.210 2.870 44.210 0.575 43.580 0.575 43.580 2.870 43.350 2.870 43.350 0.575 42.720 0.575 42.720 2.870 42.490 2.870 42.490 0.575 41.860 0.575 41.860 2.870 41.630 2.870 41.630 0.560 41.585 0.560 41.585 0.300 41.630 0.300 41.630 0.285 44.440 0.285 ;
      POLYGON 36.515 2.490 36.560 2.490 36.560 2.750 36.515 2.750 36.515 2.765 36.285 2.765 36.285 2.750 36.240 2.750 36.240 2.490 36.285 2.490 36.285 0.820 36.515 0.820 ;
      RECT 35.210 2.045 35.715 2.335 ;
      POLYGON 36.085 0.300 36.130 0.300 36.130 0.560 36.085 0.560 36.085 1.830 35.855 1.830 35.855 0.560 35.810 0.560 35.810 0.300 35.855 0.300 35.855 0.285 36.085 0.285 ;
      RECT 34.780 -0.145 44.470 0.145 ;
      POLYGON 28.270 3.490 28.315 3.490 28.315 3.750 28.270 3.750 28.270 3.765 28.040 3.765 28.040 3.750 27.995 3.750 27.995 3.490 28.040 3.490 28.040 0.780 28.270 0.780 ;
      POLYGON 17.355 3.490 17.400 3.490 17.400 3.750 17.355 3.750 17.355 3.765 17.125 3.765 17.125 3.750 17.080 3.750 17.080 3.490 17.125 3.490 17.125 0.780 17.355 0.780 ;
      RECT 26.965 3.045 27.470 3.335 ;
      RECT 16.050 3.045 16.555 3.335 ;
      POLYGON 16.925 0.300 16.970 0.300 16.970 0.560 16.925 0.560 16.925 2.870 16.695 2.870 16.695 0.560 16.650 0.560 16.650 0.300 16.695 0.300 16.695 0.285 16.925 0.285 ;
      POLYGON 27.840 0.300 27.885 0.300 27.885 0.560 27.840 0.560 27.840 2.870 27.610 2.870 27.610 0.560 27.565 0.560 27.565 0.300 27.610 0.300 27.610 0.285 27.840 0.285 ;
      POLYGON 19.125 2.490 19.170 2.490 19.170 2.750 19.125 2.750 19.125 2.765 18.895 2.765 18.895 2.750 18.850 2.750 18.850 2.490 18.895 2.490 18.895 0.820 19.125 0.820 ;
      POLYGON 10.195 2.490 10.240 2.490 10.240 2.750 10.195 2.750 10.195 2.765 9.965 2.765 9.965 2.750 9.920 2.750 9.920 2.490 9.965 2.490 9.965 0.820 10.195 0.820 ;
      POLYGON 2.750 2.490 2.795 2.490 2.795 2.750 2.750 2.750 2.750 2.765 2.520 2.765 2.520 2.750 2.475 2.750 2.475 2.490 2.520 2.490 2.520 0.820 2.750 0.820 ;
      POLYGON 1.270 2.490 1.315 2.490 1.315 2.750 1.270 2.750 1.270 2.765 1.040 2.765 1.040 2.750 0.995 2.750 0.995 2.490 1.040 2.490 1.040 0.820 1.270 0.820 ;
      RECT 8.890 2.045 9.395 2.335 ;
      RECT 1.445 2.045 1.950 2.335 ;
      RECT -0.035 2.045 0.470 2.335 ;
      RECT 17.820 2.045 18.325 2.335 ;
      POLYGON 15.585 1.910 15.630 1.910 15.630 2.170 15.585 2.170 15.585 2.185 15.355 2.185 15.355 2.170 15.310 2.170 15.310 1.910 15.355 1.910 15.355 0.890 15.585 0.890 ;
      POLYGON 9.765 0.300 9.810 0.300 9.810 0.560 9.765 0.560 9.765 1.830 9.535 1.830 9.535 0.560 9.490 0.560 9.490 0.300 9.535 0.300 9.535 0.285 9.765 0.285 ;
      POLYGON 0.840 0.300 0.885 0.300 0.885 0.560 0.840 0.560 0.840 1.830 0.610 1.830 0.610 0.560 0.565 0.560 0.565 0.300 0.610 0.300 0.610 0.285 0.840 0.285 ;
      POLYGON 2.320 0.300 2.365 0.300 2.365 0.560 2.320 0.560 2.320 1.830 2.090 1.830 2.090 0.560 2.045 0.560 2.045 0.300 2.090 0.300 2.090 0.285 2.320 0.285 ;
      POLYGON 18.695 0.300 18.740 0.300 18.740 0.560 18.695 0.560 18.695 1.830 18.465 1.830 18.465 0.560 18.420 0.560 18.420 0.300 18.465 0.300 18.465 0.285 18.695 0.285 ;
      RECT 12.430 1.465 12.935 1.755 ;
      POLYGON 13.305 0.300 13.350 0.300 13.350 0.560 13.305 0.560 13.305 1.180 13.075 1.180 13.075 0.560 13.030 0.560 13.030 0.300 13.075 0.300 13.075 0.285 13.305 0.285 ;
      RECT 4.920 -0.145 19.155 0.145 ;
      RECT -0.520 -0.145 4.260 0.145 ;
      RECT 24.800 -0.145 28.300 0.145 ;
      RECT 20.860 -0.145 23.035 0.145 ;
    LAYER met2 ;
      POLYGON -3.990 41.145 -4.270 41.145 -4.270 41.645 -4.990 41.645 -4.990 20.865 -3.990 20.865 ;
      RECT 41.925 30.815 44.145 41.145 ;
      RECT -2.670 22.480 -2.390 41.145 ;
      RECT -3.470 21.680 -3.190 41.145 ;
      RECT 17.100 3.460 17.380 29.250 ;
      RECT 35.830 0.270 36.110 29.250 ;
      RECT 40.110 5.460 40.390 29.250 ;
      RECT 9.510 0.270 9.790 29.250 ;
      RECT 38.185 3.460 38.465 28.450 ;
      RECT 39.680 0.270 39.960 28.450 ;
      RECT 34.810 -0.160 35.090 27.650 ;
      RECT 18.870 2.460 19.150 27.650 ;
      RECT 37.755 0.270 38.035 27.650 ;
      RECT 8.170 13.460 8.450 26.850 ;
      RECT 5.970 0.270 6.250 26.850 ;
      RECT 21.970 0.270 22.250 26.050 ;
      RECT 6.400 13.460 6.680 26.050 ;
      RECT 1.015 2.460 1.295 25.250 ;
      RECT 9.940 2.460 10.220 25.250 ;
      RECT 36.260 2.460 36.540 25.250 ;
      RECT 25.305 9.030 25.585 25.250 ;
      RECT 16.070 3.030 16.350 24.450 ;
      RECT 15.330 1.880 15.610 24.450 ;
      RECT 2.495 2.460 2.775 24.450 ;
      RECT 3.975 17.460 4.255 23.650 ;
      RECT 11.710 9.460 11.990 23.650 ;
      RECT 7.140 13.030 7.420 23.650 ;
      RECT 17.840 2.030 18.120 23.650 ;
      RECT 12.450 1.450 12.730 22.850 ;
      RECT 2.945 17.030 3.225 22.850 ;
      RECT 1.465 2.030 1.745 22.850 ;
      RECT -0.015 2.030 0.265 22.850 ;
      RECT 10.680 9.030 10.960 22.850 ;
      RECT 8.910 2.030 9.190 22.850 ;
      RECT 5.370 13.030 5.650 22.050 ;
      RECT 2.065 0.270 2.345 22.050 ;
      RECT 3.545 0.270 3.825 22.050 ;
      RECT -0.490 -0.160 -0.210 22.050 ;
      RECT 0.585 0.270 0.865 22.050 ;
      RECT 45.010 6.610 45.290 22.050 ;
      RECT 27.585 0.270 27.865 22.050 ;
      RECT 21.370 13.030 21.650 22.050 ;
      RECT 18.440 0.270 18.720 21.250 ;
      RECT 13.050 0.270 13.330 21.250 ;
      RECT 16.670 0.270 16.950 21.250 ;
      RECT 7.740 0.270 8.020 21.250 ;
      RECT 4.950 -0.160 5.230 21.250 ;
      RECT 20.890 -0.160 21.170 21.250 ;
      RECT 11.280 0.270 11.560 21.250 ;
      RECT -1.360 19.900 -1.080 21.250 ;
      RECT 22.750 13.435 23.030 13.805 ;
      RECT 26.535 9.435 26.815 9.805 ;
      RECT 26.985 3.030 27.265 6.450 ;
      RECT 35.230 2.030 35.510 6.450 ;
      RECT 37.155 3.030 37.435 6.450 ;
      RECT 39.080 5.030 39.360 6.450 ;
      RECT 41.005 3.030 41.285 6.450 ;
      RECT 25.905 0.270 26.185 5.450 ;
      RECT 24.830 -0.160 25.110 5.450 ;
      RECT 28.015 3.460 28.295 5.450 ;
      RECT 42.895 3.435 43.175 3.805 ;
      RECT 43.755 3.435 44.035 3.805 ;
      RECT 42.035 3.435 42.315 3.805 ;
      POLYGON 49.000 1.070 41.605 1.070 41.605 0.270 48.720 0.270 48.720 -4.065 49.000 -4.065 ;
    LAYER met3 ;
      POLYGON 71.250 41.145 49.610 41.145 49.610 29.265 9.400 29.265 9.400 28.865 49.610 28.865 49.610 20.865 71.250 20.865 ;
      POLYGON 50.610 -0.710 66.900 -0.710 66.900 15.220 49.610 15.220 49.610 -2.440 -4.730 -2.440 -4.730 39.645 -4.090 39.645 -4.090 40.645 -5.730 40.645 -5.730 -3.940 50.610 -3.940 ;
      RECT 41.925 30.815 44.145 31.315 ;
      POLYGON 26.640 29.665 49.160 29.665 49.160 30.065 26.640 30.065 26.640 30.115 26.140 30.115 26.140 29.615 26.640 29.615 ;
      POLYGON 43.775 28.515 41.925 28.515 41.925 28.465 38.075 28.465 38.075 28.065 41.925 28.065 41.925 28.015 43.775 28.015 ;
      RECT 18.760 27.265 38.145 27.665 ;
      RECT 5.860 26.465 8.560 26.865 ;
      RECT 6.290 25.665 22.360 26.065 ;
      RECT 0.905 24.865 36.650 25.265 ;
      RECT 2.385 24.065 16.460 24.465 ;
      RECT 3.865 23.265 18.230 23.665 ;
      RECT -2.780 22.465 12.840 22.865 ;
      RECT -3.580 21.665 45.400 22.065 ;
      RECT -4.380 20.865 21.280 21.265 ;
      POLYGON 41.345 6.465 28.200 6.465 28.200 9.820 26.925 9.820 26.925 9.870 26.425 9.870 26.425 9.370 26.925 9.370 26.925 9.420 27.800 9.420 27.800 6.465 24.420 6.465 24.420 13.820 23.140 13.820 23.140 13.870 22.640 13.870 22.640 13.370 23.140 13.370 23.140 13.420 24.020 13.420 24.020 6.065 41.345 6.065 ;
      POLYGON 26.640 5.065 28.405 5.065 28.405 5.465 26.640 5.465 26.640 5.515 26.140 5.515 26.140 5.465 24.720 5.465 24.720 5.065 26.140 5.065 26.140 5.015 26.640 5.015 ;
      RECT 43.645 3.370 44.145 3.870 ;
      RECT 42.785 3.370 43.285 3.870 ;
      RECT 41.925 3.370 42.425 3.870 ;
      RECT 48.610 0.180 49.110 1.080 ;
    LAYER met4 ;
      POLYGON 71.110 41.005 51.110 41.005 51.110 30.115 48.660 30.115 48.660 29.615 51.110 29.615 51.110 21.005 71.110 21.005 ;
      RECT 41.925 3.370 44.145 31.315 ;
      RECT 26.140 5.015 26.640 30.115 ;
      POLYGON 66.760 15.080 51.110 15.080 51.110 1.080 48.610 1.080 48.610 0.180 51.110 0.180 51.110 -0.570 66.760 -0.570 ;
  END
END bootstrap_sh

END LIBRARY
