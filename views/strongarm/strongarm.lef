VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO strongarm
  CLASS BLOCK ;
  FOREIGN strongarm ;
  ORIGIN 5.520 0.125 ;
  SIZE 11.040 BY 10.565 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met3 ;
        RECT -0.165 -0.125 0.165 0.205 ;
    END
  END clk
  PIN inp
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT -2.005 -0.125 -1.675 0.205 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 1.675 -0.125 2.005 0.205 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -3.385 10.110 -3.055 10.440 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.055 10.110 3.385 10.440 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -5.520 9.970 5.520 10.260 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -5.520 0.000 5.520 0.290 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 5.365 0.000 5.365 7.035 -5.365 7.035 -5.365 0.290 -5.095 0.290 -5.095 6.785 5.095 6.785 5.095 0.290 -5.095 0.290 -5.365 0.290 -5.365 0.000 ;
      RECT 1.750 6.380 2.200 6.550 ;
      RECT -0.875 6.380 -0.255 6.550 ;
      RECT -2.200 6.380 -1.750 6.550 ;
      RECT 0.255 6.380 0.875 6.550 ;
      RECT -0.365 5.175 -0.195 6.185 ;
      RECT 0.625 5.175 0.795 6.185 ;
      RECT 0.195 5.175 0.365 6.185 ;
      RECT 1.055 5.175 1.225 6.185 ;
      RECT -0.795 5.175 -0.625 6.185 ;
      RECT -1.225 5.175 -1.055 6.185 ;
      RECT 2.045 5.800 2.215 6.140 ;
      RECT -1.785 5.800 -1.615 6.140 ;
      RECT -2.215 5.800 -2.045 6.140 ;
      RECT 1.615 5.800 1.785 6.140 ;
      RECT -3.985 3.900 -3.815 4.570 ;
      RECT -4.765 3.900 -4.595 4.570 ;
      RECT 2.255 3.900 2.425 4.570 ;
      RECT 4.595 3.900 4.765 4.570 ;
      RECT 3.815 3.900 3.985 4.570 ;
      RECT 3.035 3.900 3.205 4.570 ;
      RECT 1.475 3.900 1.645 4.570 ;
      RECT 0.695 3.900 0.865 4.570 ;
      RECT -0.085 3.900 0.085 4.570 ;
      RECT -0.865 3.900 -0.695 4.570 ;
      RECT -1.645 3.900 -1.475 4.570 ;
      RECT -2.425 3.900 -2.255 4.570 ;
      RECT -3.205 3.900 -3.035 4.570 ;
      RECT -4.455 3.390 -4.125 3.560 ;
      RECT -3.645 3.390 -0.255 3.560 ;
      RECT 0.255 3.390 3.645 3.560 ;
      RECT 4.125 3.390 4.455 3.560 ;
      RECT -3.645 2.910 -0.255 3.080 ;
      RECT 0.255 2.910 3.645 3.080 ;
      RECT -4.455 2.910 -4.125 3.080 ;
      RECT 4.125 2.910 4.455 3.080 ;
      RECT -0.865 1.900 -0.695 2.570 ;
      RECT 4.595 1.900 4.765 2.570 ;
      RECT 3.815 1.900 3.985 2.570 ;
      RECT 3.035 1.900 3.205 2.570 ;
      RECT 1.475 1.900 1.645 2.570 ;
      RECT 0.695 1.900 0.865 2.570 ;
      RECT -0.085 1.900 0.085 2.570 ;
      RECT -1.645 1.900 -1.475 2.570 ;
      RECT -4.765 1.900 -4.595 2.570 ;
      RECT -2.425 1.900 -2.255 2.570 ;
      RECT -3.205 1.900 -3.035 2.570 ;
      RECT -3.985 1.900 -3.815 2.570 ;
      RECT 2.255 1.900 2.425 2.570 ;
      RECT -2.720 1.050 -0.350 1.220 ;
      RECT 0.350 1.050 2.720 1.220 ;
      RECT -0.085 0.540 0.085 0.870 ;
      RECT -2.720 0.620 -0.350 0.790 ;
      RECT 0.350 0.620 2.720 0.790 ;
      POLYGON 4.605 7.345 4.605 10.260 -4.605 10.260 -4.605 7.595 -4.335 7.595 -4.335 9.970 4.335 9.970 4.335 7.595 -4.335 7.595 -4.605 7.595 -4.605 7.345 ;
      RECT -2.815 8.275 -2.645 9.625 ;
      RECT -2.185 8.275 -2.015 9.625 ;
      RECT -1.555 8.275 -1.385 9.625 ;
      RECT 2.645 8.275 2.815 9.625 ;
      RECT 1.385 8.275 1.555 9.625 ;
      RECT 2.015 8.275 2.185 9.625 ;
      RECT -3.375 8.195 -3.205 9.205 ;
      RECT 3.835 8.195 4.005 9.205 ;
      RECT 3.205 8.195 3.375 9.205 ;
      RECT -4.005 8.195 -3.835 9.205 ;
      RECT -0.995 8.240 -0.825 8.580 ;
      RECT 0.825 8.240 0.995 8.580 ;
      RECT 0.195 8.240 0.365 8.580 ;
      RECT -0.365 8.240 -0.195 8.580 ;
      RECT 3.440 7.795 3.890 7.965 ;
      RECT -2.435 7.795 -1.765 7.965 ;
      RECT -3.890 7.795 -3.440 7.965 ;
      RECT -0.760 7.795 -0.255 7.965 ;
      RECT 0.255 7.795 0.760 7.965 ;
      RECT 1.765 7.795 2.435 7.965 ;
    LAYER met1 ;
      POLYGON -4.605 7.595 -4.335 7.595 -4.335 9.970 -4.035 9.970 -4.035 8.375 -3.805 8.375 -3.805 9.970 -2.215 9.970 -2.215 8.445 -1.985 8.445 -1.985 9.970 -0.395 9.970 -0.395 8.265 -0.165 8.265 -0.165 9.970 0.165 9.970 0.165 8.265 0.395 8.265 0.395 9.970 1.985 9.970 1.985 8.445 2.215 8.445 2.215 9.970 3.805 9.970 3.805 8.375 4.035 8.375 4.035 9.970 -4.605 9.970 ;
      POLYGON -1.340 7.085 -1.385 7.085 -1.385 8.445 -1.355 8.445 -1.355 9.455 -1.585 9.455 -1.585 8.445 -1.555 8.445 -1.555 7.085 -1.600 7.085 -1.600 6.765 -1.340 6.765 ;
      POLYGON 2.845 8.790 2.860 8.790 2.860 9.110 2.845 9.110 2.845 9.455 2.615 9.455 2.615 9.110 2.600 9.110 2.600 8.790 2.615 8.790 2.615 8.445 2.845 8.445 ;
      POLYGON 1.600 8.005 1.555 8.005 1.555 8.445 1.585 8.445 1.585 9.455 1.355 9.455 1.355 8.445 1.385 8.445 1.385 8.005 1.340 8.005 1.340 7.685 1.600 7.685 ;
      POLYGON -2.615 8.790 -2.600 8.790 -2.600 9.110 -2.615 9.110 -2.615 9.455 -2.845 9.455 -2.845 9.110 -2.860 9.110 -2.860 8.790 -2.845 8.790 -2.845 8.445 -2.615 8.445 ;
      POLYGON -3.160 6.625 -3.205 6.625 -3.205 8.375 -3.175 8.375 -3.175 9.025 -3.405 9.025 -3.405 8.375 -3.375 8.375 -3.375 6.625 -3.420 6.625 -3.420 6.305 -3.160 6.305 ;
      POLYGON 3.420 6.625 3.375 6.625 3.375 8.375 3.405 8.375 3.405 9.025 3.175 9.025 3.175 8.375 3.205 8.375 3.205 6.625 3.160 6.625 3.160 6.305 3.420 6.305 ;
      POLYGON 0.845 7.685 0.890 7.685 0.890 8.005 0.845 8.005 0.845 8.265 1.025 8.265 1.025 8.630 0.675 8.630 0.675 8.005 0.630 8.005 0.630 7.685 0.675 7.685 0.675 6.005 0.595 6.005 0.595 5.355 0.845 5.355 ;
      POLYGON -0.595 6.005 -0.625 6.005 -0.625 6.765 -0.580 6.765 -0.580 7.085 -0.975 7.085 -0.975 8.265 -0.795 8.265 -0.795 8.630 -1.145 8.630 -1.145 7.085 -1.190 7.085 -1.190 6.765 -0.795 6.765 -0.795 6.005 -0.825 6.005 -0.825 5.355 -0.595 5.355 ;
      POLYGON 3.935 8.005 3.920 8.005 3.920 8.025 3.690 8.025 3.690 8.005 3.675 8.005 3.675 7.685 3.935 7.685 ;
      POLYGON 2.230 7.545 2.185 7.545 2.185 7.735 2.215 7.735 2.215 8.025 1.985 8.025 1.985 7.735 2.015 7.735 2.015 7.545 1.970 7.545 1.970 7.225 2.230 7.225 ;
      POLYGON 0.455 6.610 0.425 6.610 0.425 6.765 0.470 6.765 0.470 7.085 0.425 7.085 0.425 7.735 0.455 7.735 0.455 8.025 0.225 8.025 0.225 7.735 0.255 7.735 0.255 7.085 0.210 7.085 0.210 6.765 0.255 6.765 0.255 6.610 0.225 6.610 0.225 6.320 0.455 6.320 ;
      POLYGON -3.675 7.085 -3.720 7.085 -3.720 7.735 -3.690 7.735 -3.690 8.025 -3.920 8.025 -3.920 7.735 -3.890 7.735 -3.890 7.085 -3.935 7.085 -3.935 6.765 -3.675 6.765 ;
      POLYGON -1.970 7.545 -2.015 7.545 -2.015 7.735 -1.985 7.735 -1.985 8.025 -2.215 8.025 -2.215 7.735 -2.185 7.735 -2.185 7.545 -2.230 7.545 -2.230 7.225 -1.970 7.225 ;
      POLYGON -0.225 6.610 -0.255 6.610 -0.255 7.685 -0.210 7.685 -0.210 8.005 -0.225 8.005 -0.225 8.025 -0.455 8.025 -0.455 8.005 -0.470 8.005 -0.470 7.685 -0.425 7.685 -0.425 6.610 -0.455 6.610 -0.455 6.320 -0.225 6.320 ;
      POLYGON 2.600 7.685 2.645 7.685 2.645 8.005 2.385 8.005 2.385 7.685 2.430 7.685 2.430 6.610 2.000 6.610 2.000 6.320 2.600 6.320 ;
      POLYGON -2.000 6.610 -2.030 6.610 -2.030 6.765 -1.985 6.765 -1.985 7.085 -2.245 7.085 -2.245 6.765 -2.200 6.765 -2.200 6.610 -2.230 6.610 -2.230 6.320 -2.000 6.320 ;
      POLYGON 1.815 6.115 1.785 6.115 1.785 6.305 1.830 6.305 1.830 6.625 1.570 6.625 1.570 6.305 1.615 6.305 1.615 6.115 1.585 6.115 1.585 5.750 1.815 5.750 ;
      POLYGON -1.585 6.115 -1.615 6.115 -1.615 6.305 -1.570 6.305 -1.570 6.625 -1.830 6.625 -1.830 6.305 -1.785 6.305 -1.785 6.115 -1.815 6.115 -1.815 5.750 -1.585 5.750 ;
      POLYGON 5.365 6.080 5.095 6.080 5.095 6.115 2.015 6.115 2.015 5.750 5.095 5.750 5.095 4.455 4.565 4.455 4.565 4.090 5.095 4.090 5.095 3.620 4.175 3.620 4.175 3.330 5.095 3.330 5.095 3.140 4.175 3.140 4.175 2.850 5.095 2.850 5.095 2.380 4.565 2.380 4.565 2.015 5.095 2.015 5.095 0.290 5.365 0.290 ;
      POLYGON -5.095 2.015 -4.565 2.015 -4.565 2.380 -5.095 2.380 -5.095 2.850 -4.175 2.850 -4.175 3.140 -5.095 3.140 -5.095 3.330 -4.175 3.330 -4.175 3.620 -5.095 3.620 -5.095 4.090 -4.565 4.090 -4.565 4.455 -5.095 4.455 -5.095 5.750 -2.015 5.750 -2.015 6.115 -5.095 6.115 -5.095 6.080 -5.365 6.080 -5.365 0.290 -5.095 0.290 ;
      POLYGON 0.395 5.520 0.410 5.520 0.410 5.840 0.395 5.840 0.395 6.005 0.165 6.005 0.165 5.840 0.150 5.840 0.150 5.520 0.165 5.520 0.165 5.355 0.395 5.355 ;
      POLYGON -1.025 5.520 -1.010 5.520 -1.010 5.840 -1.025 5.840 -1.025 6.005 -1.255 6.005 -1.255 5.840 -1.270 5.840 -1.270 5.520 -1.255 5.520 -1.255 5.355 -1.025 5.355 ;
      POLYGON 1.255 5.520 1.270 5.520 1.270 5.840 1.255 5.840 1.255 6.005 1.025 6.005 1.025 5.840 1.010 5.840 1.010 5.520 1.025 5.520 1.025 5.355 1.255 5.355 ;
      POLYGON -0.165 5.520 -0.150 5.520 -0.150 5.840 -0.165 5.840 -0.165 6.005 -0.395 6.005 -0.395 5.840 -0.410 5.840 -0.410 5.520 -0.395 5.520 -0.395 5.355 -0.165 5.355 ;
      POLYGON 4.015 4.300 4.030 4.300 4.030 4.620 3.770 4.620 3.770 4.300 3.785 4.300 3.785 4.090 4.015 4.090 ;
      POLYGON 0.895 4.300 0.910 4.300 0.910 4.620 0.650 4.620 0.650 4.300 0.665 4.300 0.665 4.090 0.895 4.090 ;
      POLYGON 2.455 4.300 2.470 4.300 2.470 4.620 2.210 4.620 2.210 4.300 2.225 4.300 2.225 4.090 2.455 4.090 ;
      POLYGON -2.210 4.160 -2.225 4.160 -2.225 4.455 -2.455 4.455 -2.455 4.160 -2.470 4.160 -2.470 3.840 -2.210 3.840 ;
      POLYGON -0.650 4.160 -0.665 4.160 -0.665 4.455 -0.895 4.455 -0.895 4.160 -0.910 4.160 -0.910 3.840 -0.650 3.840 ;
      POLYGON -3.770 4.160 -3.785 4.160 -3.785 4.455 -4.015 4.455 -4.015 4.160 -4.030 4.160 -4.030 3.840 -3.770 3.840 ;
      POLYGON 3.235 4.455 3.005 4.455 3.005 1.250 1.675 1.250 1.675 4.455 1.445 4.455 1.445 1.250 0.115 1.250 0.115 4.455 -0.115 4.455 -0.115 1.250 -1.445 1.250 -1.445 4.455 -1.675 4.455 -1.675 1.250 -3.005 1.250 -3.005 4.455 -3.235 4.455 -3.235 1.020 3.235 1.020 ;
      RECT -0.920 3.315 -0.660 3.635 ;
      POLYGON 0.505 3.140 0.475 3.140 0.475 3.315 0.520 3.315 0.520 3.635 0.260 3.635 0.260 3.315 0.305 3.315 0.305 3.140 0.275 3.140 0.275 2.850 0.505 2.850 ;
      POLYGON 0.920 3.155 0.875 3.155 0.875 3.330 0.905 3.330 0.905 3.620 0.675 3.620 0.675 3.330 0.705 3.330 0.705 3.155 0.660 3.155 0.660 2.835 0.920 2.835 ;
      RECT -0.520 2.835 -0.260 3.155 ;
      POLYGON -2.225 2.310 -2.210 2.310 -2.210 2.630 -2.470 2.630 -2.470 2.310 -2.455 2.310 -2.455 2.015 -2.225 2.015 ;
      POLYGON -0.665 2.310 -0.650 2.310 -0.650 2.630 -0.910 2.630 -0.910 2.310 -0.895 2.310 -0.895 2.015 -0.665 2.015 ;
      POLYGON -3.785 2.310 -3.770 2.310 -3.770 2.630 -4.030 2.630 -4.030 2.310 -4.015 2.310 -4.015 2.015 -3.785 2.015 ;
      POLYGON 2.470 2.170 2.455 2.170 2.455 2.380 2.225 2.380 2.225 2.170 2.210 2.170 2.210 1.850 2.470 1.850 ;
      POLYGON 0.910 2.170 0.895 2.170 0.895 2.380 0.665 2.380 0.665 2.170 0.650 2.170 0.650 1.850 0.910 1.850 ;
      POLYGON 4.030 2.170 4.015 2.170 4.015 2.380 3.785 2.380 3.785 2.170 3.770 2.170 3.770 1.850 4.030 1.850 ;
      RECT -0.130 0.545 0.130 0.865 ;
      RECT 4.335 7.595 4.605 9.970 ;
      POLYGON 3.075 0.820 0.420 0.820 0.420 0.590 2.785 0.590 2.785 0.290 3.075 0.290 ;
      POLYGON -2.785 0.590 -0.420 0.590 -0.420 0.820 -3.075 0.820 -3.075 0.290 -2.785 0.290 ;
    LAYER met2 ;
      POLYGON -0.595 9.090 -0.965 9.090 -0.965 9.020 -2.570 9.020 -2.570 9.080 -2.890 9.080 -2.890 8.820 -2.570 8.820 -2.570 8.880 -0.965 8.880 -0.965 8.810 -0.595 8.810 ;
      POLYGON 0.965 8.880 2.570 8.880 2.570 8.820 2.890 8.820 2.890 9.080 2.570 9.080 2.570 9.020 0.965 9.020 0.965 9.090 0.595 9.090 0.595 8.810 0.965 8.810 ;
      POLYGON -0.180 7.775 0.600 7.775 0.600 7.715 0.920 7.715 0.920 7.775 1.310 7.775 1.310 7.715 1.630 7.715 1.630 7.775 2.355 7.775 2.355 7.715 2.675 7.715 2.675 7.775 3.645 7.775 3.645 7.715 3.965 7.715 3.965 7.775 3.990 7.775 3.990 7.915 3.965 7.915 3.965 7.975 3.645 7.975 3.645 7.915 2.675 7.915 2.675 7.975 2.355 7.975 2.355 7.915 1.630 7.915 1.630 7.975 1.310 7.975 1.310 7.915 0.920 7.915 0.920 7.975 0.600 7.975 0.600 7.915 -0.180 7.915 -0.180 7.975 -0.500 7.975 -0.500 7.915 -3.990 7.915 -3.990 7.775 -0.500 7.775 -0.500 7.715 -0.180 7.715 ;
      POLYGON 0.185 7.315 1.940 7.315 1.940 7.255 2.260 7.255 2.260 7.315 2.285 7.315 2.285 7.455 2.260 7.455 2.260 7.515 1.940 7.515 1.940 7.455 0.185 7.455 0.185 7.525 -0.185 7.525 -0.185 7.455 -1.940 7.455 -1.940 7.515 -2.260 7.515 -2.260 7.455 -2.285 7.455 -2.285 7.315 -2.260 7.315 -2.260 7.255 -1.940 7.255 -1.940 7.315 -0.185 7.315 -0.185 7.245 0.185 7.245 ;
      POLYGON -3.645 6.855 -2.275 6.855 -2.275 6.795 -1.955 6.795 -1.955 6.855 -1.630 6.855 -1.630 6.795 -0.550 6.795 -0.550 6.855 0.180 6.855 0.180 6.795 0.500 6.795 0.500 6.855 3.990 6.855 3.990 6.995 0.500 6.995 0.500 7.055 0.180 7.055 0.180 6.995 -0.550 6.995 -0.550 7.055 -1.630 7.055 -1.630 6.995 -1.955 6.995 -1.955 7.055 -2.275 7.055 -2.275 6.995 -3.645 6.995 -3.645 7.055 -3.965 7.055 -3.965 6.995 -3.990 6.995 -3.990 6.855 -3.965 6.855 -3.965 6.795 -3.645 6.795 ;
      POLYGON -3.035 6.395 -1.860 6.395 -1.860 6.335 -1.540 6.335 -1.540 6.395 -1.515 6.395 -1.515 6.535 -1.540 6.535 -1.540 6.595 -1.860 6.595 -1.860 6.535 -3.035 6.535 -3.035 6.605 -3.405 6.605 -3.405 6.595 -3.450 6.595 -3.450 6.535 -3.475 6.535 -3.475 6.395 -3.450 6.395 -3.450 6.335 -3.405 6.335 -3.405 6.325 -3.035 6.325 ;
      POLYGON 3.405 6.335 3.450 6.335 3.450 6.395 3.475 6.395 3.475 6.535 3.450 6.535 3.450 6.595 3.405 6.595 3.405 6.605 3.035 6.605 3.035 6.535 1.860 6.535 1.860 6.595 1.540 6.595 1.540 6.535 1.515 6.535 1.515 6.395 1.540 6.395 1.540 6.335 1.860 6.335 1.860 6.395 3.035 6.395 3.035 6.325 3.405 6.325 ;
      POLYGON 0.965 5.550 1.300 5.550 1.300 5.810 0.965 5.810 0.965 5.820 0.595 5.820 0.595 5.810 0.120 5.810 0.120 5.550 0.595 5.550 0.595 5.540 0.965 5.540 ;
      POLYGON -0.595 5.550 -0.120 5.550 -0.120 5.810 -0.595 5.810 -0.595 5.820 -0.965 5.820 -0.965 5.810 -1.300 5.810 -1.300 5.550 -0.965 5.550 -0.965 5.540 -0.595 5.540 ;
      POLYGON -0.595 4.390 0.620 4.390 0.620 4.330 0.940 4.330 0.940 4.390 2.180 4.390 2.180 4.330 2.500 4.330 2.500 4.390 3.740 4.390 3.740 4.330 4.060 4.330 4.060 4.590 3.740 4.590 3.740 4.530 2.500 4.530 2.500 4.590 2.180 4.590 2.180 4.530 0.940 4.530 0.940 4.590 0.620 4.590 0.620 4.530 -0.595 4.530 -0.595 4.600 -0.965 4.600 -0.965 4.320 -0.595 4.320 ;
      POLYGON 0.965 4.140 0.595 4.140 0.595 4.070 -0.620 4.070 -0.620 4.130 -0.940 4.130 -0.940 4.070 -2.180 4.070 -2.180 4.130 -2.500 4.130 -2.500 4.070 -3.740 4.070 -3.740 4.130 -4.060 4.130 -4.060 3.870 -3.740 3.870 -3.740 3.930 -2.500 3.930 -2.500 3.870 -2.180 3.870 -2.180 3.930 -0.940 3.930 -0.940 3.870 -0.620 3.870 -0.620 3.930 0.595 3.930 0.595 3.860 0.965 3.860 ;
      POLYGON 2.025 3.405 2.040 3.405 2.040 3.545 2.025 3.545 2.025 3.615 1.655 3.615 1.655 3.545 0.550 3.545 0.550 3.605 0.230 3.605 0.230 3.545 -0.630 3.545 -0.630 3.605 -0.950 3.605 -0.950 3.545 -2.040 3.545 -2.040 3.405 -0.950 3.405 -0.950 3.345 -0.630 3.345 -0.630 3.405 0.230 3.405 0.230 3.345 0.550 3.345 0.550 3.405 1.655 3.405 1.655 3.335 2.025 3.335 ;
      POLYGON -1.655 2.925 -0.550 2.925 -0.550 2.865 -0.230 2.865 -0.230 2.925 0.630 2.925 0.630 2.865 0.950 2.865 0.950 2.925 2.040 2.925 2.040 3.065 0.950 3.065 0.950 3.125 0.630 3.125 0.630 3.065 -0.230 3.065 -0.230 3.125 -0.550 3.125 -0.550 3.065 -1.655 3.065 -1.655 3.135 -2.025 3.135 -2.025 3.065 -2.040 3.065 -2.040 2.925 -2.025 2.925 -2.025 2.855 -1.655 2.855 ;
      POLYGON -0.595 2.610 -0.965 2.610 -0.965 2.540 -2.180 2.540 -2.180 2.600 -2.500 2.600 -2.500 2.540 -3.740 2.540 -3.740 2.600 -4.060 2.600 -4.060 2.340 -3.740 2.340 -3.740 2.400 -2.500 2.400 -2.500 2.340 -2.180 2.340 -2.180 2.400 -0.965 2.400 -0.965 2.330 -0.595 2.330 ;
      POLYGON 0.965 1.940 2.180 1.940 2.180 1.880 2.500 1.880 2.500 1.940 3.740 1.940 3.740 1.880 4.060 1.880 4.060 2.140 3.740 2.140 3.740 2.080 2.500 2.080 2.500 2.140 2.180 2.140 2.180 2.080 0.965 2.080 0.965 2.150 0.595 2.150 0.595 1.870 0.965 1.870 ;
      RECT -0.185 0.565 0.185 0.845 ;
    LAYER met3 ;
      RECT 3.055 6.300 3.385 10.110 ;
      RECT -3.385 6.300 -3.055 10.110 ;
      RECT -0.945 2.305 -0.615 9.115 ;
      RECT 0.615 1.845 0.945 9.115 ;
      RECT -0.190 7.065 0.190 7.705 ;
      RECT -2.005 0.205 -1.675 3.640 ;
      RECT 1.675 0.205 2.005 3.640 ;
      POLYGON 0.165 0.385 0.190 0.385 0.190 1.025 -0.190 1.025 -0.190 0.385 -0.165 0.385 -0.165 0.205 0.165 0.205 ;
    LAYER met4 ;
      RECT -0.165 0.540 0.165 7.550 ;
  END
END strongarm

END LIBRARY
