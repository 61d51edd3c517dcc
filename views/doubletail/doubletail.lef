VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO doubletail
  CLASS BLOCK ;
  FOREIGN doubletail ;
  ORIGIN 7.820 0.125 ;
  SIZE 15.640 BY 14.380 ;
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
        RECT -3.845 -0.125 -3.515 0.205 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 3.515 -0.125 3.845 0.205 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -6.145 13.925 -5.815 14.255 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.815 13.925 6.145 14.255 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -7.820 13.785 7.820 14.075 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -7.820 0.000 7.820 0.290 ;
    END
  END vss
  OBS
    LAYER li1 ;
      POLYGON 7.295 0.000 7.295 8.305 -7.295 8.305 -7.295 0.290 -7.025 0.290 -7.025 8.055 7.025 8.055 7.025 0.290 -7.025 0.290 -7.295 0.290 -7.295 0.000 ;
      RECT -5.490 7.650 -5.040 7.820 ;
      RECT 6.230 7.650 6.680 7.820 ;
      RECT 5.040 7.650 5.490 7.820 ;
      RECT 3.835 7.650 4.165 7.820 ;
      RECT 2.310 7.650 2.760 7.820 ;
      RECT -6.680 7.650 -6.230 7.820 ;
      RECT -0.165 7.650 0.165 7.820 ;
      RECT -2.760 7.650 -2.310 7.820 ;
      RECT -4.165 7.650 -3.835 7.820 ;
      RECT -4.515 5.435 -4.345 7.465 ;
      RECT 3.485 5.435 3.655 7.465 ;
      RECT 3.915 5.435 4.085 7.465 ;
      RECT 4.345 5.435 4.515 7.465 ;
      RECT -4.085 5.435 -3.915 7.465 ;
      RECT -3.655 5.435 -3.485 7.465 ;
      RECT 4.905 6.445 5.075 7.455 ;
      RECT -5.505 6.445 -5.335 7.455 ;
      RECT -5.075 6.445 -4.905 7.455 ;
      RECT 5.335 6.445 5.505 7.455 ;
      RECT -2.895 7.070 -2.725 7.410 ;
      RECT -6.695 7.070 -6.525 7.410 ;
      RECT -2.465 7.070 -2.295 7.410 ;
      RECT 6.525 7.070 6.695 7.410 ;
      RECT 2.295 7.070 2.465 7.410 ;
      RECT 2.725 7.070 2.895 7.410 ;
      RECT 6.095 7.070 6.265 7.410 ;
      RECT -6.265 7.070 -6.095 7.410 ;
      RECT -0.515 7.030 -0.345 7.370 ;
      RECT -0.085 7.030 0.085 7.370 ;
      RECT 0.345 7.030 0.515 7.370 ;
      RECT 4.595 3.900 4.765 4.570 ;
      RECT 1.475 3.900 1.645 4.570 ;
      RECT 3.815 3.900 3.985 4.570 ;
      RECT 3.035 3.900 3.205 4.570 ;
      RECT 2.255 3.900 2.425 4.570 ;
      RECT 0.695 3.900 0.865 4.570 ;
      RECT -0.085 3.900 0.085 4.570 ;
      RECT -1.645 3.900 -1.475 4.570 ;
      RECT -2.425 3.900 -2.255 4.570 ;
      RECT -3.205 3.900 -3.035 4.570 ;
      RECT -3.985 3.900 -3.815 4.570 ;
      RECT -0.865 3.900 -0.695 4.570 ;
      RECT -4.765 3.900 -4.595 4.570 ;
      RECT 4.125 3.390 4.455 3.560 ;
      RECT 0.255 3.390 3.645 3.560 ;
      RECT -3.645 3.390 -0.255 3.560 ;
      RECT -4.455 3.390 -4.125 3.560 ;
      RECT 4.125 2.910 4.455 3.080 ;
      RECT -4.455 2.910 -4.125 3.080 ;
      RECT -3.645 2.910 -0.255 3.080 ;
      RECT 0.255 2.910 3.645 3.080 ;
      RECT -3.985 1.900 -3.815 2.570 ;
      RECT 3.815 1.900 3.985 2.570 ;
      RECT 4.595 1.900 4.765 2.570 ;
      RECT 3.035 1.900 3.205 2.570 ;
      RECT 1.475 1.900 1.645 2.570 ;
      RECT 0.695 1.900 0.865 2.570 ;
      RECT -0.085 1.900 0.085 2.570 ;
      RECT -0.865 1.900 -0.695 2.570 ;
      RECT -1.645 1.900 -1.475 2.570 ;
      RECT -4.765 1.900 -4.595 2.570 ;
      RECT -2.425 1.900 -2.255 2.570 ;
      RECT -3.205 1.900 -3.035 2.570 ;
      RECT 2.255 1.900 2.425 2.570 ;
      RECT -1.290 1.050 -0.280 1.220 ;
      RECT 0.280 1.050 1.290 1.220 ;
      RECT -0.085 0.540 0.085 0.870 ;
      RECT 0.280 0.620 1.290 0.790 ;
      RECT -1.290 0.620 -0.280 0.790 ;
      POLYGON 7.495 8.615 7.495 14.075 -7.495 14.075 -7.495 8.865 -7.225 8.865 -7.225 13.785 7.225 13.785 7.225 8.865 -7.225 8.865 -7.495 8.865 -7.495 8.615 ;
      RECT 1.105 11.500 1.275 13.530 ;
      RECT 1.735 11.500 1.905 13.530 ;
      RECT 2.925 11.500 3.095 13.530 ;
      RECT 2.295 11.500 2.465 13.530 ;
      RECT -2.465 11.500 -2.295 13.530 ;
      RECT -1.275 11.500 -1.105 13.530 ;
      RECT -1.905 11.500 -1.735 13.530 ;
      RECT -3.095 11.500 -2.925 13.530 ;
      RECT -4.285 11.510 -4.115 12.520 ;
      RECT -0.715 11.510 -0.545 12.520 ;
      RECT -0.085 11.510 0.085 12.520 ;
      RECT 0.545 11.510 0.715 12.520 ;
      RECT -3.655 11.510 -3.485 12.520 ;
      RECT 4.115 11.510 4.285 12.520 ;
      RECT 3.485 11.510 3.655 12.520 ;
      RECT -6.265 11.510 -6.095 12.520 ;
      RECT -6.895 11.510 -6.725 12.520 ;
      RECT 6.725 11.510 6.895 12.520 ;
      RECT 6.095 11.510 6.265 12.520 ;
      RECT -5.705 11.555 -5.535 11.895 ;
      RECT -5.075 11.555 -4.905 11.895 ;
      RECT 5.535 11.555 5.705 11.895 ;
      RECT 4.905 11.555 5.075 11.895 ;
      RECT -2.860 11.110 -2.310 11.280 ;
      RECT -0.335 11.110 0.335 11.280 ;
      RECT 6.330 11.110 6.780 11.280 ;
      RECT 5.140 11.110 5.590 11.280 ;
      RECT 3.600 11.110 4.050 11.280 ;
      RECT 2.310 11.110 2.860 11.280 ;
      RECT -6.780 11.110 -6.330 11.280 ;
      RECT -5.590 11.110 -5.140 11.280 ;
      RECT -1.670 11.110 -1.220 11.280 ;
      RECT -4.050 11.110 -3.600 11.280 ;
      RECT 1.220 11.110 1.670 11.280 ;
    LAYER met1 ;
      POLYGON -7.495 8.865 -7.225 8.865 -7.225 13.785 -6.925 13.785 -6.925 11.690 -6.695 11.690 -6.695 13.785 -7.495 13.785 ;
      POLYGON 2.925 7.385 2.895 7.385 2.895 9.835 2.940 9.835 2.940 10.155 2.895 10.155 2.895 11.650 3.125 11.650 3.125 13.380 2.725 13.380 2.725 10.155 2.680 10.155 2.680 9.835 2.725 9.835 2.725 7.385 2.695 7.385 2.695 7.020 2.925 7.020 ;
      POLYGON -2.695 7.385 -2.725 7.385 -2.725 9.435 -2.680 9.435 -2.680 9.755 -2.725 9.755 -2.725 13.380 -3.125 13.380 -3.125 11.650 -2.895 11.650 -2.895 9.755 -2.940 9.755 -2.940 9.435 -2.895 9.435 -2.895 7.385 -2.925 7.385 -2.925 7.020 -2.695 7.020 ;
      POLYGON 1.950 8.355 1.905 8.355 1.905 11.650 2.495 11.650 2.495 13.380 1.705 13.380 1.705 11.650 1.735 11.650 1.735 8.355 1.690 8.355 1.690 8.035 1.950 8.035 ;
      POLYGON -1.690 8.355 -1.735 8.355 -1.735 11.650 -1.705 11.650 -1.705 13.380 -2.495 13.380 -2.495 11.650 -1.905 11.650 -1.905 8.355 -1.950 8.355 -1.950 8.035 -1.690 8.035 ;
      POLYGON 0.545 7.345 0.515 7.345 0.515 7.575 0.910 7.575 0.910 7.895 0.865 7.895 0.865 12.340 0.515 12.340 0.515 11.690 0.695 11.690 0.695 7.895 0.300 7.895 0.300 7.575 0.345 7.575 0.345 7.345 0.315 7.345 0.315 6.980 0.545 6.980 ;
      POLYGON -3.765 9.035 -3.720 9.035 -3.720 9.355 -3.765 9.355 -3.765 10.865 -3.935 10.865 -3.935 9.355 -4.115 9.355 -4.115 11.690 -4.085 11.690 -4.085 12.340 -4.315 12.340 -4.315 11.690 -4.285 11.690 -4.285 9.355 -4.330 9.355 -4.330 9.035 -4.285 9.035 -4.285 8.725 -4.115 8.725 -4.115 9.035 -3.935 9.035 -3.935 7.880 -4.115 7.880 -4.115 7.590 -3.765 7.590 ;
      POLYGON 4.115 7.880 3.935 7.880 3.935 10.235 4.115 10.235 4.115 8.725 4.285 8.725 4.285 10.235 4.330 10.235 4.330 10.555 4.285 10.555 4.285 11.690 4.315 11.690 4.315 12.340 4.085 12.340 4.085 11.690 4.115 11.690 4.115 10.555 3.935 10.555 3.935 10.865 3.765 10.865 3.765 10.555 3.720 10.555 3.720 10.235 3.765 10.235 3.765 7.590 4.115 7.590 ;
      POLYGON 6.295 7.385 6.265 7.385 6.265 7.575 6.310 7.575 6.310 7.895 6.265 7.895 6.265 11.690 6.295 11.690 6.295 12.340 6.065 12.340 6.065 11.690 6.095 11.690 6.095 7.895 6.050 7.895 6.050 7.575 6.095 7.575 6.095 7.385 6.065 7.385 6.065 7.020 6.295 7.020 ;
      POLYGON -6.065 7.385 -6.095 7.385 -6.095 7.575 -6.050 7.575 -6.050 7.895 -6.095 7.895 -6.095 11.690 -6.065 11.690 -6.065 12.340 -6.295 12.340 -6.295 11.690 -6.265 11.690 -6.265 7.895 -6.310 7.895 -6.310 7.575 -6.265 7.575 -6.265 7.385 -6.295 7.385 -6.295 7.020 -6.065 7.020 ;
      POLYGON -0.315 7.345 -0.345 7.345 -0.345 7.575 -0.300 7.575 -0.300 7.895 -0.695 7.895 -0.695 11.690 -0.515 11.690 -0.515 12.340 -0.865 12.340 -0.865 7.895 -0.910 7.895 -0.910 7.575 -0.515 7.575 -0.515 7.345 -0.545 7.345 -0.545 6.980 -0.315 6.980 ;
      POLYGON 5.105 7.275 5.075 7.275 5.075 8.035 5.120 8.035 5.120 8.355 5.075 8.355 5.075 11.580 5.105 11.580 5.105 11.945 4.875 11.945 4.875 11.580 4.905 11.580 4.905 8.355 4.860 8.355 4.860 8.035 4.905 8.035 4.905 7.275 4.875 7.275 4.875 6.625 5.105 6.625 ;
      POLYGON -4.875 7.275 -4.905 7.275 -4.905 8.035 -4.860 8.035 -4.860 8.355 -4.905 8.355 -4.905 11.580 -4.875 11.580 -4.875 11.945 -5.105 11.945 -5.105 11.580 -5.075 11.580 -5.075 8.355 -5.120 8.355 -5.120 8.035 -5.075 8.035 -5.075 7.275 -5.105 7.275 -5.105 6.625 -4.875 6.625 ;
      RECT 3.555 11.035 3.815 11.355 ;
      RECT -3.815 11.035 -3.555 11.355 ;
      POLYGON 0.115 7.880 0.085 7.880 0.085 11.035 0.130 11.035 0.130 11.355 -0.130 11.355 -0.130 11.035 -0.085 11.035 -0.085 7.880 -0.115 7.880 -0.115 7.590 0.115 7.590 ;
      POLYGON -1.175 7.895 -1.220 7.895 -1.220 11.050 -1.190 11.050 -1.190 11.340 -1.420 11.340 -1.420 11.050 -1.390 11.050 -1.390 7.895 -1.435 7.895 -1.435 7.575 -1.175 7.575 ;
      POLYGON 2.510 7.880 2.480 7.880 2.480 9.435 2.525 9.435 2.525 9.755 2.480 9.755 2.480 11.050 2.510 11.050 2.510 11.340 2.280 11.340 2.280 11.050 2.310 11.050 2.310 9.755 2.265 9.755 2.265 9.435 2.310 9.435 2.310 7.880 2.280 7.880 2.280 7.590 2.510 7.590 ;
      POLYGON -2.280 7.880 -2.310 7.880 -2.310 9.835 -2.265 9.835 -2.265 10.155 -2.310 10.155 -2.310 11.050 -2.280 11.050 -2.280 11.340 -2.510 11.340 -2.510 11.050 -2.480 11.050 -2.480 10.155 -2.525 10.155 -2.525 9.835 -2.480 9.835 -2.480 7.880 -2.510 7.880 -2.510 7.590 -2.280 7.590 ;
      POLYGON 5.520 7.880 5.490 7.880 5.490 9.835 5.535 9.835 5.535 10.155 5.490 10.155 5.490 11.050 5.620 11.050 5.620 11.340 5.320 11.340 5.320 10.155 5.275 10.155 5.275 9.835 5.320 9.835 5.320 7.880 5.290 7.880 5.290 7.590 5.520 7.590 ;
      POLYGON 6.710 7.880 6.680 7.880 6.680 8.035 6.725 8.035 6.725 8.355 6.680 8.355 6.680 11.050 6.810 11.050 6.810 11.340 6.510 11.340 6.510 8.355 6.465 8.355 6.465 8.035 6.510 8.035 6.510 7.880 6.480 7.880 6.480 7.590 6.710 7.590 ;
      POLYGON -5.290 7.880 -5.320 7.880 -5.320 9.435 -5.275 9.435 -5.275 9.755 -5.320 9.755 -5.320 11.340 -5.620 11.340 -5.620 11.050 -5.490 11.050 -5.490 9.755 -5.535 9.755 -5.535 9.435 -5.490 9.435 -5.490 7.880 -5.520 7.880 -5.520 7.590 -5.290 7.590 ;
      POLYGON 1.435 7.895 1.390 7.895 1.390 11.050 1.420 11.050 1.420 11.340 1.190 11.340 1.190 11.050 1.220 11.050 1.220 7.895 1.175 7.895 1.175 7.575 1.435 7.575 ;
      POLYGON -6.480 7.880 -6.510 7.880 -6.510 8.035 -6.465 8.035 -6.465 8.355 -6.510 8.355 -6.510 11.340 -6.810 11.340 -6.810 11.050 -6.680 11.050 -6.680 8.355 -6.725 8.355 -6.725 8.035 -6.680 8.035 -6.680 7.880 -6.710 7.880 -6.710 7.590 -6.480 7.590 ;
      POLYGON 4.715 9.835 4.760 9.835 4.760 10.155 4.715 10.155 4.715 10.865 4.545 10.865 4.545 10.155 4.500 10.155 4.500 9.835 4.545 9.835 4.545 7.315 4.315 7.315 4.315 5.585 4.715 5.585 ;
      POLYGON 3.685 7.315 3.505 7.315 3.505 9.835 3.550 9.835 3.550 10.155 3.505 10.155 3.505 10.865 3.335 10.865 3.335 10.155 3.290 10.155 3.290 9.835 3.335 9.835 3.335 5.585 3.685 5.585 ;
      POLYGON -4.315 7.315 -4.545 7.315 -4.545 9.435 -4.500 9.435 -4.500 9.755 -4.545 9.755 -4.545 10.865 -4.715 10.865 -4.715 9.755 -4.760 9.755 -4.760 9.435 -4.715 9.435 -4.715 5.585 -4.315 5.585 ;
      POLYGON -3.335 9.435 -3.290 9.435 -3.290 9.755 -3.335 9.755 -3.335 10.865 -3.505 10.865 -3.505 9.755 -3.550 9.755 -3.550 9.435 -3.505 9.435 -3.505 7.315 -3.685 7.315 -3.685 5.585 -3.335 5.585 ;
      POLYGON -7.025 2.015 -4.565 2.015 -4.565 2.380 -7.025 2.380 -7.025 2.850 -4.175 2.850 -4.175 3.140 -7.025 3.140 -7.025 3.330 -4.175 3.330 -4.175 3.620 -7.025 3.620 -7.025 4.090 -4.565 4.090 -4.565 4.455 -7.025 4.455 -7.025 4.930 7.025 4.930 7.025 4.455 4.565 4.455 4.565 4.090 7.025 4.090 7.025 3.620 4.175 3.620 4.175 3.330 7.025 3.330 7.025 3.140 4.175 3.140 4.175 2.850 7.025 2.850 7.025 2.380 4.565 2.380 4.565 2.015 7.025 2.015 7.025 0.290 7.295 0.290 7.295 7.350 7.025 7.350 7.025 5.220 6.725 5.220 6.725 7.385 6.495 7.385 6.495 5.220 5.535 5.220 5.535 7.275 5.305 7.275 5.305 5.220 4.115 5.220 4.115 7.315 3.885 7.315 3.885 5.220 2.495 5.220 2.495 7.385 2.265 7.385 2.265 5.220 0.115 5.220 0.115 7.345 -0.115 7.345 -0.115 5.220 -2.265 5.220 -2.265 7.385 -2.495 7.385 -2.495 5.220 -3.885 5.220 -3.885 7.315 -4.115 7.315 -4.115 5.220 -5.305 5.220 -5.305 7.275 -5.535 7.275 -5.535 5.220 -6.495 5.220 -6.495 7.385 -6.725 7.385 -6.725 5.220 -7.025 5.220 -7.025 7.350 -7.295 7.350 -7.295 0.290 -7.025 0.290 ;
      POLYGON -3.770 4.160 -3.785 4.160 -3.785 4.455 -4.015 4.455 -4.015 4.160 -4.030 4.160 -4.030 3.840 -3.770 3.840 ;
      POLYGON 3.235 4.455 3.005 4.455 3.005 1.250 1.675 1.250 1.675 4.455 1.445 4.455 1.445 1.250 0.115 1.250 0.115 4.455 -0.115 4.455 -0.115 1.250 -1.445 1.250 -1.445 4.455 -1.675 4.455 -1.675 1.250 -3.005 1.250 -3.005 4.455 -3.235 4.455 -3.235 1.020 3.235 1.020 ;
      POLYGON -2.210 4.160 -2.225 4.160 -2.225 4.455 -2.455 4.455 -2.455 4.160 -2.470 4.160 -2.470 3.840 -2.210 3.840 ;
      POLYGON -0.650 4.160 -0.665 4.160 -0.665 4.455 -0.895 4.455 -0.895 4.160 -0.910 4.160 -0.910 3.840 -0.650 3.840 ;
      POLYGON 0.910 4.160 0.895 4.160 0.895 4.455 0.665 4.455 0.665 4.160 0.650 4.160 0.650 3.840 0.910 3.840 ;
      POLYGON 2.470 4.160 2.455 4.160 2.455 4.455 2.225 4.455 2.225 4.160 2.210 4.160 2.210 3.840 2.470 3.840 ;
      POLYGON 4.030 4.160 4.015 4.160 4.015 4.455 3.785 4.455 3.785 4.160 3.770 4.160 3.770 3.840 4.030 3.840 ;
      POLYGON -0.660 3.155 -0.705 3.155 -0.705 3.315 -0.660 3.315 -0.660 3.635 -0.920 3.635 -0.920 3.315 -0.875 3.315 -0.875 3.155 -0.920 3.155 -0.920 2.835 -0.660 2.835 ;
      POLYGON -0.260 3.155 -0.305 3.155 -0.305 3.315 -0.260 3.315 -0.260 3.635 -0.520 3.635 -0.520 3.315 -0.475 3.315 -0.475 3.155 -0.520 3.155 -0.520 2.835 -0.260 2.835 ;
      POLYGON 0.505 3.140 0.475 3.140 0.475 3.315 0.520 3.315 0.520 3.635 0.260 3.635 0.260 3.315 0.305 3.315 0.305 3.140 0.275 3.140 0.275 2.850 0.505 2.850 ;
      POLYGON 0.920 3.155 0.875 3.155 0.875 3.330 0.905 3.330 0.905 3.620 0.675 3.620 0.675 3.330 0.705 3.330 0.705 3.155 0.660 3.155 0.660 2.835 0.920 2.835 ;
      POLYGON -3.785 2.310 -3.770 2.310 -3.770 2.630 -4.030 2.630 -4.030 2.310 -4.015 2.310 -4.015 2.015 -3.785 2.015 ;
      POLYGON 4.015 2.310 4.030 2.310 4.030 2.630 3.770 2.630 3.770 2.310 3.785 2.310 3.785 2.015 4.015 2.015 ;
      POLYGON 2.455 2.310 2.470 2.310 2.470 2.630 2.210 2.630 2.210 2.310 2.225 2.310 2.225 2.015 2.455 2.015 ;
      POLYGON 0.895 2.310 0.910 2.310 0.910 2.630 0.650 2.630 0.650 2.310 0.665 2.310 0.665 2.015 0.895 2.015 ;
      POLYGON -0.665 2.310 -0.650 2.310 -0.650 2.630 -0.910 2.630 -0.910 2.310 -0.895 2.310 -0.895 2.015 -0.665 2.015 ;
      POLYGON -2.225 2.310 -2.210 2.310 -2.210 2.630 -2.470 2.630 -2.470 2.310 -2.455 2.310 -2.455 2.015 -2.225 2.015 ;
      RECT -0.130 0.545 0.130 0.865 ;
      RECT -5.735 11.580 -5.505 13.785 ;
      RECT -3.685 11.690 -3.455 13.785 ;
      RECT -1.305 11.650 -1.075 13.785 ;
      RECT -0.115 11.690 0.115 13.785 ;
      RECT 1.075 11.650 1.305 13.785 ;
      RECT 3.455 11.690 3.685 13.785 ;
      RECT 5.505 11.580 5.735 13.785 ;
      RECT 6.695 11.690 6.925 13.785 ;
      RECT 7.225 8.865 7.495 13.785 ;
      POLYGON 1.575 0.820 0.390 0.820 0.390 0.590 1.285 0.590 1.285 0.290 1.575 0.290 ;
      POLYGON -1.285 0.590 -0.390 0.590 -0.390 0.820 -1.575 0.820 -1.575 0.290 -1.285 0.290 ;
    LAYER met2 ;
      POLYGON 0.185 11.125 3.525 11.125 3.525 11.065 3.845 11.065 3.845 11.125 3.870 11.125 3.870 11.265 3.845 11.265 3.845 11.325 3.525 11.325 3.525 11.265 0.185 11.265 0.185 11.335 -0.185 11.335 -0.185 11.265 -3.525 11.265 -3.525 11.325 -3.845 11.325 -3.845 11.265 -3.870 11.265 -3.870 11.125 -3.845 11.125 -3.845 11.065 -3.525 11.065 -3.525 11.125 -0.185 11.125 -0.185 11.055 0.185 11.055 ;
      POLYGON 7.520 8.865 7.430 8.865 7.430 10.665 7.520 10.665 7.520 10.925 7.200 10.925 7.200 10.865 -7.200 10.865 -7.200 10.925 -7.520 10.925 -7.520 10.665 -7.430 10.665 -7.430 8.865 -7.290 8.865 -7.290 10.665 -7.200 10.665 -7.200 10.725 7.200 10.725 7.200 10.665 7.290 10.665 7.290 8.865 -7.290 8.865 -7.430 8.865 -7.520 8.865 -7.520 8.725 7.520 8.725 ;
      POLYGON -2.695 10.325 0.595 10.325 0.595 10.255 0.965 10.255 0.965 10.325 3.690 10.325 3.690 10.265 4.360 10.265 4.360 10.325 4.385 10.325 4.385 10.465 4.360 10.465 4.360 10.525 3.690 10.525 3.690 10.465 0.965 10.465 0.965 10.535 0.595 10.535 0.595 10.465 -2.695 10.465 -2.695 10.535 -3.065 10.535 -3.065 10.255 -2.695 10.255 ;
      POLYGON -2.235 9.925 2.650 9.925 2.650 9.865 3.580 9.865 3.580 9.925 4.470 9.925 4.470 9.865 4.790 9.865 4.790 9.925 5.245 9.925 5.245 9.865 5.565 9.865 5.565 9.925 5.690 9.925 5.690 10.065 5.565 10.065 5.565 10.125 5.245 10.125 5.245 10.065 4.790 10.065 4.790 10.125 4.470 10.125 4.470 10.065 3.580 10.065 3.580 10.125 2.650 10.125 2.650 10.065 -2.235 10.065 -2.235 10.125 -2.555 10.125 -2.555 10.065 -2.580 10.065 -2.580 9.925 -2.555 9.925 -2.555 9.865 -2.235 9.865 ;
      POLYGON -5.245 9.525 -4.790 9.525 -4.790 9.465 -4.470 9.465 -4.470 9.525 -3.580 9.525 -3.580 9.465 -2.650 9.465 -2.650 9.525 2.235 9.525 2.235 9.465 2.555 9.465 2.555 9.525 2.580 9.525 2.580 9.665 2.555 9.665 2.555 9.725 2.235 9.725 2.235 9.665 -2.650 9.665 -2.650 9.725 -3.580 9.725 -3.580 9.665 -4.470 9.665 -4.470 9.725 -4.790 9.725 -4.790 9.665 -5.245 9.665 -5.245 9.725 -5.565 9.725 -5.565 9.665 -5.690 9.665 -5.690 9.525 -5.565 9.525 -5.565 9.465 -5.245 9.465 ;
      POLYGON -0.595 9.125 2.695 9.125 2.695 9.055 3.065 9.055 3.065 9.335 2.695 9.335 2.695 9.265 -0.595 9.265 -0.595 9.335 -0.965 9.335 -0.965 9.265 -3.690 9.265 -3.690 9.325 -4.360 9.325 -4.360 9.265 -4.385 9.265 -4.385 9.125 -4.360 9.125 -4.360 9.065 -3.690 9.065 -3.690 9.125 -0.965 9.125 -0.965 9.055 -0.595 9.055 ;
      POLYGON 5.150 8.125 6.435 8.125 6.435 8.065 6.755 8.065 6.755 8.125 6.880 8.125 6.880 8.265 6.755 8.265 6.755 8.325 6.435 8.325 6.435 8.265 5.150 8.265 5.150 8.325 4.830 8.325 4.830 8.265 4.805 8.265 4.805 8.125 4.830 8.125 4.830 8.065 5.150 8.065 ;
      POLYGON -1.660 8.125 1.660 8.125 1.660 8.065 1.980 8.065 1.980 8.125 2.565 8.125 2.565 8.265 1.980 8.265 1.980 8.325 1.660 8.325 1.660 8.265 -1.660 8.265 -1.660 8.325 -1.980 8.325 -1.980 8.265 -2.565 8.265 -2.565 8.125 -1.980 8.125 -1.980 8.065 -1.660 8.065 ;
      POLYGON -6.435 8.125 -5.150 8.125 -5.150 8.065 -4.830 8.065 -4.830 8.125 -4.805 8.125 -4.805 8.265 -4.830 8.265 -4.830 8.325 -5.150 8.325 -5.150 8.265 -6.435 8.265 -6.435 8.325 -6.755 8.325 -6.755 8.265 -6.880 8.265 -6.880 8.125 -6.755 8.125 -6.755 8.065 -6.435 8.065 ;
      POLYGON -5.795 7.875 -6.165 7.875 -6.165 7.865 -6.340 7.865 -6.340 7.805 -6.365 7.805 -6.365 7.665 -6.340 7.665 -6.340 7.605 -6.165 7.605 -6.165 7.595 -5.795 7.595 ;
      POLYGON 6.165 7.605 6.340 7.605 6.340 7.665 6.365 7.665 6.365 7.805 6.340 7.805 6.340 7.865 6.165 7.865 6.165 7.875 5.795 7.875 5.795 7.595 6.165 7.595 ;
      POLYGON -0.270 7.665 0.270 7.665 0.270 7.605 1.465 7.605 1.465 7.665 1.490 7.665 1.490 7.805 1.465 7.805 1.465 7.865 0.270 7.865 0.270 7.805 -0.270 7.805 -0.270 7.865 -1.465 7.865 -1.465 7.805 -1.490 7.805 -1.490 7.665 -1.465 7.665 -1.465 7.605 -0.270 7.605 ;
      POLYGON 3.065 3.930 3.740 3.930 3.740 3.870 4.060 3.870 4.060 4.130 3.740 4.130 3.740 4.070 3.065 4.070 3.065 4.140 2.695 4.140 2.695 4.130 2.180 4.130 2.180 4.070 0.940 4.070 0.940 4.130 0.620 4.130 0.620 3.870 0.940 3.870 0.940 3.930 2.180 3.930 2.180 3.870 2.695 3.870 2.695 3.860 3.065 3.860 ;
      POLYGON -2.695 3.870 -2.180 3.870 -2.180 3.930 -0.940 3.930 -0.940 3.870 -0.620 3.870 -0.620 4.130 -0.940 4.130 -0.940 4.070 -2.180 4.070 -2.180 4.130 -2.695 4.130 -2.695 4.140 -3.065 4.140 -3.065 4.070 -3.740 4.070 -3.740 4.130 -4.060 4.130 -4.060 3.870 -3.740 3.870 -3.740 3.930 -3.065 3.930 -3.065 3.860 -2.695 3.860 ;
      POLYGON 3.865 3.405 3.880 3.405 3.880 3.545 3.865 3.545 3.865 3.615 3.495 3.615 3.495 3.545 0.550 3.545 0.550 3.605 0.230 3.605 0.230 3.545 -0.630 3.545 -0.630 3.605 -0.950 3.605 -0.950 3.545 -3.880 3.545 -3.880 3.405 -0.950 3.405 -0.950 3.345 -0.630 3.345 -0.630 3.405 0.230 3.405 0.230 3.345 0.550 3.345 0.550 3.405 3.495 3.405 3.495 3.335 3.865 3.335 ;
      POLYGON -3.495 2.925 -0.550 2.925 -0.550 2.865 -0.230 2.865 -0.230 2.925 0.630 2.925 0.630 2.865 0.950 2.865 0.950 2.925 3.880 2.925 3.880 3.065 0.950 3.065 0.950 3.125 0.630 3.125 0.630 3.065 -0.230 3.065 -0.230 3.125 -0.550 3.125 -0.550 3.065 -3.495 3.065 -3.495 3.135 -3.865 3.135 -3.865 3.065 -3.880 3.065 -3.880 2.925 -3.865 2.925 -3.865 2.855 -3.495 2.855 ;
      POLYGON -0.595 2.610 -0.965 2.610 -0.965 2.540 -2.180 2.540 -2.180 2.600 -2.500 2.600 -2.500 2.540 -3.740 2.540 -3.740 2.600 -4.060 2.600 -4.060 2.340 -3.740 2.340 -3.740 2.400 -2.500 2.400 -2.500 2.340 -2.180 2.340 -2.180 2.400 -0.965 2.400 -0.965 2.330 -0.595 2.330 ;
      POLYGON 0.965 2.400 2.180 2.400 2.180 2.340 2.500 2.340 2.500 2.400 3.740 2.400 3.740 2.340 4.060 2.340 4.060 2.600 3.740 2.600 3.740 2.540 2.500 2.540 2.500 2.600 2.180 2.600 2.180 2.540 0.965 2.540 0.965 2.610 0.595 2.610 0.595 2.330 0.965 2.330 ;
      RECT -0.185 0.565 0.185 0.845 ;
    LAYER met3 ;
      RECT -6.145 7.570 -5.815 13.925 ;
      RECT 5.815 7.570 6.145 13.925 ;
      RECT -0.190 10.875 0.190 11.515 ;
      RECT 2.715 3.835 3.045 10.960 ;
      RECT -3.045 3.835 -2.715 10.960 ;
      RECT 0.615 2.305 0.945 10.960 ;
      RECT -0.945 2.305 -0.615 10.960 ;
      RECT -3.845 0.205 -3.515 3.640 ;
      RECT 3.515 0.205 3.845 3.640 ;
      POLYGON 0.165 0.385 0.190 0.385 0.190 1.025 -0.190 1.025 -0.190 0.385 -0.165 0.385 -0.165 0.205 0.165 0.205 ;
    LAYER met4 ;
      RECT -0.165 0.540 0.165 11.360 ;
  END
END doubletail

END LIBRARY
