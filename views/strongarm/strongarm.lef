VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO strongarm
  CLASS BLOCK ;
  FOREIGN strongarm ;
  ORIGIN 3.680 0.125 ;
  SIZE 7.360 BY 15.595 ;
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
        RECT 1.675 -0.125 2.005 0.205 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT -2.005 -0.125 -1.675 0.205 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.595 15.140 2.925 15.470 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -2.925 15.140 -2.595 15.470 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -3.680 15.000 3.680 15.290 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -3.680 0.000 3.680 0.290 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 3.295 0.000 3.295 10.625 -3.295 10.625 -3.295 0.290 -3.025 0.290 -3.025 10.335 3.025 10.335 3.025 0.290 -3.025 0.290 -3.295 0.290 -3.295 0.000 ;
      RECT -1.505 9.930 -1.175 10.100 ;
      RECT 1.175 9.930 1.505 10.100 ;
      RECT -1.175 8.725 -1.005 9.735 ;
      RECT -0.745 8.725 -0.575 9.735 ;
      RECT 1.005 8.725 1.175 9.735 ;
      RECT 0.575 8.725 0.745 9.735 ;
      RECT 2.095 9.350 2.265 9.690 ;
      RECT 2.525 9.350 2.695 9.690 ;
      RECT -2.265 9.350 -2.095 9.690 ;
      RECT -2.695 9.350 -2.525 9.690 ;
      RECT -2.425 4.980 -2.255 7.350 ;
      RECT -1.645 4.980 -1.475 7.350 ;
      RECT -0.865 4.980 -0.695 7.350 ;
      RECT -0.085 4.980 0.085 7.350 ;
      RECT 2.255 4.980 2.425 7.350 ;
      RECT 1.475 4.980 1.645 7.350 ;
      RECT 0.695 4.980 0.865 7.350 ;
      RECT -2.115 4.605 -1.785 4.775 ;
      RECT -1.285 4.605 -0.275 4.775 ;
      RECT 0.275 4.605 1.285 4.775 ;
      RECT 1.785 4.605 2.115 4.775 ;
      RECT -2.115 4.125 -1.785 4.295 ;
      RECT 0.275 4.125 1.285 4.295 ;
      RECT -1.285 4.125 -0.275 4.295 ;
      RECT 1.785 4.125 2.115 4.295 ;
      RECT 2.255 1.550 2.425 3.920 ;
      RECT 1.475 1.550 1.645 3.920 ;
      RECT 0.695 1.550 0.865 3.920 ;
      RECT -0.085 1.550 0.085 3.920 ;
      RECT -0.865 1.550 -0.695 3.920 ;
      RECT -1.645 1.550 -1.475 3.920 ;
      RECT -2.425 1.550 -2.255 3.920 ;
      RECT -2.425 1.050 -0.395 1.220 ;
      RECT 0.395 1.050 2.425 1.220 ;
      RECT -0.085 0.540 0.085 0.870 ;
      RECT 0.395 0.620 2.425 0.790 ;
      RECT -2.425 0.620 -0.395 0.790 ;
      POLYGON 3.295 11.815 3.295 15.290 -3.295 15.290 -3.295 12.105 -3.025 12.105 -3.025 15.000 3.025 15.000 3.025 12.105 -3.025 12.105 -3.295 12.105 -3.295 11.815 ;
      RECT -0.515 12.715 -0.345 14.745 ;
      RECT -0.085 12.715 0.085 14.745 ;
      RECT 0.345 12.715 0.515 14.745 ;
      RECT -2.695 12.825 -2.525 13.835 ;
      RECT -2.265 12.825 -2.095 13.835 ;
      RECT 2.525 12.825 2.695 13.835 ;
      RECT 2.095 12.825 2.265 13.835 ;
      RECT -1.075 12.770 -0.905 13.110 ;
      RECT -1.705 12.770 -1.535 13.110 ;
      RECT 0.905 12.770 1.075 13.110 ;
      RECT 1.535 12.770 1.705 13.110 ;
      RECT -1.505 12.325 -1.175 12.495 ;
      RECT -0.165 12.325 0.165 12.495 ;
      RECT 1.175 12.325 1.505 12.495 ;
    LAYER met1 ;
      POLYGON -3.025 12.105 -3.025 15.000 -2.295 15.000 -2.295 12.730 -2.065 12.730 -2.065 15.000 -1.735 15.000 -1.735 12.730 -1.505 12.730 -1.505 15.000 -0.115 15.000 -0.115 12.730 0.115 12.730 0.115 15.000 1.505 15.000 1.505 12.730 1.735 12.730 1.735 15.000 2.065 15.000 2.065 12.730 2.295 12.730 2.295 15.000 -3.295 15.000 -3.295 11.815 3.295 11.815 3.295 15.000 3.025 15.000 3.025 12.105 ;
      POLYGON 1.105 13.160 0.875 13.160 0.875 13.100 0.545 13.100 0.545 14.595 0.315 14.595 0.315 12.780 1.105 12.780 ;
      POLYGON -0.315 14.595 -0.545 14.595 -0.545 13.100 -0.875 13.100 -0.875 13.160 -1.105 13.160 -1.105 12.780 -0.315 12.780 ;
      POLYGON 2.740 13.090 2.725 13.090 2.725 13.655 2.495 13.655 2.495 13.090 2.480 13.090 2.480 12.770 2.740 12.770 ;
      POLYGON -2.480 13.090 -2.495 13.090 -2.495 13.655 -2.725 13.655 -2.725 13.090 -2.740 13.090 -2.740 12.770 -2.480 12.770 ;
      RECT -0.130 12.250 0.130 12.570 ;
      RECT 1.210 12.250 1.470 12.570 ;
      RECT -1.470 12.250 -1.210 12.570 ;
      POLYGON 3.025 8.660 3.000 8.660 3.000 8.400 3.025 8.400 3.025 7.610 3.000 7.610 3.000 7.350 3.025 7.350 3.025 7.210 2.225 7.210 2.225 5.120 3.025 5.120 3.025 4.835 1.835 4.835 1.835 4.545 3.025 4.545 3.025 4.355 1.835 4.355 1.835 4.065 3.025 4.065 3.025 3.780 2.225 3.780 2.225 1.690 3.025 1.690 3.025 0.290 3.295 0.290 3.295 7.350 3.320 7.350 3.320 7.610 3.295 7.610 3.295 8.400 3.320 8.400 3.320 8.660 3.295 8.660 3.295 11.675 -3.295 11.675 -3.295 8.660 -3.320 8.660 -3.320 8.400 -3.295 8.400 -3.295 7.610 -3.320 7.610 -3.320 7.350 -3.295 7.350 -3.295 0.290 -3.025 0.290 -3.025 1.690 -2.225 1.690 -2.225 3.780 -3.025 3.780 -3.025 4.065 -1.835 4.065 -1.835 4.355 -3.025 4.355 -3.025 4.545 -1.835 4.545 -1.835 4.835 -3.025 4.835 -3.025 5.120 -2.225 5.120 -2.225 7.210 -3.025 7.210 -3.025 7.350 -3.000 7.350 -3.000 7.610 -3.025 7.610 -3.025 8.400 -3.000 8.400 -3.000 8.660 -3.025 8.660 -3.025 10.335 3.025 10.335 ;
      RECT -1.470 9.855 -1.210 10.175 ;
      RECT 1.210 9.855 1.470 10.175 ;
      POLYGON 0.775 9.370 0.790 9.370 0.790 9.690 0.530 9.690 0.530 9.370 0.545 9.370 0.545 8.905 0.775 8.905 ;
      POLYGON -0.545 9.370 -0.530 9.370 -0.530 9.690 -0.790 9.690 -0.790 9.370 -0.775 9.370 -0.775 8.905 -0.545 8.905 ;
      POLYGON -2.495 9.370 -2.480 9.370 -2.480 9.690 -2.740 9.690 -2.740 9.370 -2.725 9.370 -2.725 9.300 -2.495 9.300 ;
      POLYGON 2.725 9.370 2.740 9.370 2.740 9.690 2.480 9.690 2.480 9.370 2.495 9.370 2.495 9.300 2.725 9.300 ;
      POLYGON 2.310 9.040 2.295 9.040 2.295 9.665 2.065 9.665 2.065 9.040 2.050 9.040 2.050 8.720 2.310 8.720 ;
      POLYGON -2.050 9.040 -2.065 9.040 -2.065 9.665 -2.295 9.665 -2.295 9.040 -2.310 9.040 -2.310 8.720 -2.050 8.720 ;
      POLYGON -0.960 9.040 -0.975 9.040 -0.975 9.555 -1.205 9.555 -1.205 9.040 -1.220 9.040 -1.220 8.720 -0.960 8.720 ;
      POLYGON 1.220 9.040 1.205 9.040 1.205 9.555 0.975 9.555 0.975 9.040 0.960 9.040 0.960 8.720 1.220 8.720 ;
      POLYGON 2.650 1.250 1.675 1.250 1.675 7.210 1.445 7.210 1.445 1.250 0.115 1.250 0.115 7.210 -0.115 7.210 -0.115 1.250 -1.445 1.250 -1.445 7.210 -1.675 7.210 -1.675 1.250 -2.650 1.250 -2.650 1.020 2.650 1.020 ;
      POLYGON 0.895 5.135 0.910 5.135 0.910 5.455 0.895 5.455 0.895 7.210 0.665 7.210 0.665 5.455 0.650 5.455 0.650 5.135 0.665 5.135 0.665 5.120 0.895 5.120 ;
      POLYGON -0.665 5.135 -0.650 5.135 -0.650 5.455 -0.665 5.455 -0.665 7.210 -0.895 7.210 -0.895 5.455 -0.910 5.455 -0.910 5.135 -0.895 5.135 -0.895 5.120 -0.665 5.120 ;
      POLYGON 1.110 4.370 1.065 4.370 1.065 4.530 1.110 4.530 1.110 4.850 0.850 4.850 0.850 4.530 0.895 4.530 0.895 4.370 0.850 4.370 0.850 4.050 1.110 4.050 ;
      POLYGON -0.465 4.355 -0.495 4.355 -0.495 4.530 -0.450 4.530 -0.450 4.850 -0.710 4.850 -0.710 4.530 -0.665 4.530 -0.665 4.355 -0.695 4.355 -0.695 4.065 -0.465 4.065 ;
      POLYGON 0.710 4.370 0.665 4.370 0.665 4.530 0.710 4.530 0.710 4.850 0.450 4.850 0.450 4.530 0.495 4.530 0.495 4.370 0.450 4.370 0.450 4.050 0.710 4.050 ;
      POLYGON -0.850 4.370 -0.895 4.370 -0.895 4.545 -0.865 4.545 -0.865 4.835 -1.095 4.835 -1.095 4.545 -1.065 4.545 -1.065 4.370 -1.110 4.370 -1.110 4.050 -0.850 4.050 ;
      POLYGON 0.895 3.445 0.910 3.445 0.910 3.765 0.895 3.765 0.895 3.780 0.665 3.780 0.665 3.765 0.650 3.765 0.650 3.445 0.665 3.445 0.665 1.690 0.895 1.690 ;
      POLYGON -0.665 3.445 -0.650 3.445 -0.650 3.765 -0.665 3.765 -0.665 3.780 -0.895 3.780 -0.895 3.765 -0.910 3.765 -0.910 3.445 -0.895 3.445 -0.895 1.690 -0.665 1.690 ;
      RECT -0.130 0.545 0.130 0.865 ;
      POLYGON 2.825 0.820 0.500 0.820 0.500 0.590 2.535 0.590 2.535 0.290 2.825 0.290 ;
      POLYGON -2.535 0.590 -0.500 0.590 -0.500 0.820 -2.825 0.820 -2.825 0.290 -2.535 0.290 ;
    LAYER met2 ;
      RECT -0.845 12.800 -0.475 13.080 ;
      RECT 0.475 12.800 0.845 13.080 ;
      RECT -2.795 12.790 -2.425 13.070 ;
      RECT 2.425 12.790 2.795 13.070 ;
      RECT -1.525 12.270 -1.155 12.550 ;
      RECT -0.185 12.270 0.185 12.550 ;
      RECT 1.155 12.270 1.525 12.550 ;
      RECT -1.525 9.875 -1.155 10.155 ;
      RECT 1.155 9.875 1.525 10.155 ;
      RECT -2.795 9.390 -2.425 9.670 ;
      RECT -0.845 9.390 -0.475 9.670 ;
      RECT 0.475 9.390 0.845 9.670 ;
      RECT 2.425 9.390 2.795 9.670 ;
      RECT -1.275 8.740 -0.905 9.020 ;
      RECT 0.905 8.740 1.275 9.020 ;
      POLYGON -3.000 7.350 -3.000 7.410 3.000 7.410 3.000 7.350 3.320 7.350 3.320 9.010 3.000 9.010 3.000 8.950 2.340 8.950 2.340 9.010 2.020 9.010 2.020 8.750 2.340 8.750 2.340 8.810 3.000 8.810 3.000 8.600 -3.000 8.600 -3.000 8.810 -2.340 8.810 -2.340 8.750 -2.020 8.750 -2.020 9.010 -2.340 9.010 -2.340 8.950 -3.000 8.950 -3.000 9.010 -3.320 9.010 -3.320 7.550 -3.000 7.550 -3.000 8.460 3.000 8.460 3.000 7.550 -3.000 7.550 -3.320 7.550 -3.320 7.350 ;
      POLYGON -0.275 8.110 0.905 8.110 0.905 8.040 1.275 8.040 1.275 8.320 0.905 8.320 0.905 8.250 -0.275 8.250 -0.275 8.320 -0.645 8.320 -0.645 8.040 -0.275 8.040 ;
      POLYGON -0.905 7.760 0.275 7.760 0.275 7.690 0.645 7.690 0.645 7.970 0.275 7.970 0.275 7.900 -0.905 7.900 -0.905 7.970 -1.275 7.970 -1.275 7.690 -0.905 7.690 ;
      POLYGON -0.905 5.165 -0.620 5.165 -0.620 5.225 -0.275 5.225 -0.275 5.365 -0.620 5.365 -0.620 5.425 -0.905 5.425 -0.905 5.435 -1.275 5.435 -1.275 5.365 -2.470 5.365 -2.470 5.225 -1.275 5.225 -1.275 5.155 -0.905 5.155 ;
      POLYGON 1.275 5.225 2.470 5.225 2.470 5.365 1.275 5.365 1.275 5.435 0.905 5.435 0.905 5.425 0.620 5.425 0.620 5.365 0.275 5.365 0.275 5.225 0.620 5.225 0.620 5.165 0.905 5.165 0.905 5.155 1.275 5.155 ;
      POLYGON -1.655 4.620 -0.740 4.620 -0.740 4.560 -0.420 4.560 -0.420 4.620 0.820 4.620 0.820 4.560 1.140 4.560 1.140 4.620 2.025 4.620 2.025 4.760 1.140 4.760 1.140 4.820 0.820 4.820 0.820 4.760 -0.420 4.760 -0.420 4.820 -0.740 4.820 -0.740 4.760 -1.655 4.760 -1.655 4.830 -2.025 4.830 -2.025 4.550 -1.655 4.550 ;
      POLYGON 2.025 4.350 1.655 4.350 1.655 4.280 0.740 4.280 0.740 4.340 0.420 4.340 0.420 4.280 -0.820 4.280 -0.820 4.340 -1.140 4.340 -1.140 4.280 -2.025 4.280 -2.025 4.140 -1.140 4.140 -1.140 4.080 -0.820 4.080 -0.820 4.140 0.420 4.140 0.420 4.080 0.740 4.080 0.740 4.140 1.655 4.140 1.655 4.070 2.025 4.070 ;
      POLYGON -0.275 3.745 -0.645 3.745 -0.645 3.735 -0.940 3.735 -0.940 3.675 -2.470 3.675 -2.470 3.535 -0.940 3.535 -0.940 3.475 -0.645 3.475 -0.645 3.465 -0.275 3.465 ;
      POLYGON 0.645 3.475 0.940 3.475 0.940 3.535 2.470 3.535 2.470 3.675 0.940 3.675 0.940 3.735 0.645 3.735 0.645 3.745 0.275 3.745 0.275 3.465 0.645 3.465 ;
      RECT -0.185 0.565 0.185 0.845 ;
      POLYGON -2.020 10.320 -1.760 10.320 -1.760 10.410 1.760 10.410 1.760 10.320 2.020 10.320 2.020 10.640 1.965 10.640 1.965 11.600 -1.965 11.600 -1.965 10.640 -1.815 10.640 -1.815 11.460 1.815 11.460 1.815 10.640 1.760 10.640 1.760 10.550 -1.760 10.550 -1.760 10.640 -1.815 10.640 -1.965 10.640 -2.020 10.640 ;
      POLYGON -1.155 11.110 0.475 11.110 0.475 11.040 0.845 11.040 0.845 11.320 0.475 11.320 0.475 11.250 -1.155 11.250 -1.155 11.320 -1.525 11.320 -1.525 11.040 -1.155 11.040 ;
      POLYGON -0.475 10.760 1.155 10.760 1.155 10.690 1.525 10.690 1.525 10.970 1.155 10.970 1.155 10.900 -0.475 10.900 -0.475 10.970 -0.845 10.970 -0.845 10.690 -0.475 10.690 ;
    LAYER met3 ;
      POLYGON -2.595 15.140 -2.775 15.140 -2.775 9.365 -2.445 9.365 -2.445 15.470 -2.595 15.470 ;
      POLYGON 2.775 15.140 2.595 15.140 2.595 15.470 2.445 15.470 2.445 9.365 2.775 9.365 ;
      RECT 0.495 9.365 0.825 13.105 ;
      RECT -0.825 9.365 -0.495 13.105 ;
      RECT -0.190 12.090 0.190 12.730 ;
      RECT 1.175 9.850 1.505 12.575 ;
      RECT -1.505 9.850 -1.175 12.575 ;
      RECT -1.255 5.130 -0.925 9.045 ;
      RECT 0.925 5.130 1.255 9.045 ;
      RECT -0.625 3.440 -0.295 8.765 ;
      RECT 0.295 3.440 0.625 8.765 ;
      RECT 1.675 0.205 2.005 5.155 ;
      RECT -2.005 0.205 -1.675 5.155 ;
      POLYGON 0.165 0.385 0.190 0.385 0.190 1.025 -0.190 1.025 -0.190 0.385 -0.165 0.385 -0.165 0.205 0.165 0.205 ;
    LAYER met4 ;
      RECT -0.165 0.540 0.165 12.575 ;
  END
END strongarm

END LIBRARY
