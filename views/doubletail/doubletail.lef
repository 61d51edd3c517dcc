VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO doubletail
  CLASS BLOCK ;
  FOREIGN doubletail ;
  ORIGIN 7.820 0.125 ;
  SIZE 15.640 BY 13.220 ;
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
        RECT -6.145 12.765 -5.815 13.095 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.815 12.765 6.145 13.095 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -7.820 12.625 7.820 12.915 ;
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
      RECT 3.835 7.650 4.165 7.820 ;
      RECT -0.165 7.650 0.165 7.820 ;
      RECT 6.230 7.650 6.680 7.820 ;
      RECT -2.760 7.650 -2.310 7.820 ;
      RECT 5.040 7.650 5.490 7.820 ;
      RECT -4.165 7.650 -3.835 7.820 ;
      RECT 2.310 7.650 2.760 7.820 ;
      RECT -6.680 7.650 -6.230 7.820 ;
      RECT -5.490 7.650 -5.040 7.820 ;
      RECT -4.085 5.435 -3.915 7.465 ;
      RECT -4.515 5.435 -4.345 7.465 ;
      RECT 3.485 5.435 3.655 7.465 ;
      RECT 3.915 5.435 4.085 7.465 ;
      RECT 4.345 5.435 4.515 7.465 ;
      RECT -3.655 5.435 -3.485 7.465 ;
      RECT -5.505 6.445 -5.335 7.455 ;
      RECT -5.075 6.445 -4.905 7.455 ;
      RECT 5.335 6.445 5.505 7.455 ;
      RECT 4.905 6.445 5.075 7.455 ;
      RECT 6.095 7.070 6.265 7.410 ;
      RECT -6.695 7.070 -6.525 7.410 ;
      RECT 6.525 7.070 6.695 7.410 ;
      RECT 2.725 7.070 2.895 7.410 ;
      RECT -6.265 7.070 -6.095 7.410 ;
      RECT -2.465 7.070 -2.295 7.410 ;
      RECT -2.895 7.070 -2.725 7.410 ;
      RECT 2.295 7.070 2.465 7.410 ;
      RECT -0.085 7.030 0.085 7.370 ;
      RECT -0.515 7.030 -0.345 7.370 ;
      RECT 0.345 7.030 0.515 7.370 ;
      RECT 3.815 3.900 3.985 4.570 ;
      RECT 2.255 3.900 2.425 4.570 ;
      RECT 4.595 3.900 4.765 4.570 ;
      RECT 3.035 3.900 3.205 4.570 ;
      RECT 1.475 3.900 1.645 4.570 ;
      RECT 0.695 3.900 0.865 4.570 ;
      RECT -0.085 3.900 0.085 4.570 ;
      RECT -1.645 3.900 -1.475 4.570 ;
      RECT -4.765 3.900 -4.595 4.570 ;
      RECT -3.205 3.900 -3.035 4.570 ;
      RECT -0.865 3.900 -0.695 4.570 ;
      RECT -3.985 3.900 -3.815 4.570 ;
      RECT -2.425 3.900 -2.255 4.570 ;
      RECT 4.125 3.390 4.455 3.560 ;
      RECT 0.255 3.390 3.645 3.560 ;
      RECT -3.645 3.390 -0.255 3.560 ;
      RECT -4.455 3.390 -4.125 3.560 ;
      RECT 4.125 2.910 4.455 3.080 ;
      RECT -4.455 2.910 -4.125 3.080 ;
      RECT -3.645 2.910 -0.255 3.080 ;
      RECT 0.255 2.910 3.645 3.080 ;
      RECT 3.815 1.900 3.985 2.570 ;
      RECT 4.595 1.900 4.765 2.570 ;
      RECT 3.035 1.900 3.205 2.570 ;
      RECT 2.255 1.900 2.425 2.570 ;
      RECT 1.475 1.900 1.645 2.570 ;
      RECT 0.695 1.900 0.865 2.570 ;
      RECT -0.085 1.900 0.085 2.570 ;
      RECT -0.865 1.900 -0.695 2.570 ;
      RECT -1.645 1.900 -1.475 2.570 ;
      RECT -2.425 1.900 -2.255 2.570 ;
      RECT -3.205 1.900 -3.035 2.570 ;
      RECT -4.765 1.900 -4.595 2.570 ;
      RECT -3.985 1.900 -3.815 2.570 ;
      RECT -0.845 1.050 1.185 1.220 ;
      RECT -1.200 0.540 -1.030 0.870 ;
      RECT -0.845 0.620 1.185 0.790 ;
      POLYGON 7.495 8.615 7.495 12.915 -7.495 12.915 -7.495 8.865 -7.225 8.865 -7.225 12.625 7.225 12.625 7.225 8.865 -7.225 8.865 -7.495 8.865 -7.495 8.615 ;
      RECT 1.105 10.340 1.275 12.370 ;
      RECT 1.735 10.340 1.905 12.370 ;
      RECT 2.925 10.340 3.095 12.370 ;
      RECT 2.295 10.340 2.465 12.370 ;
      RECT -2.465 10.340 -2.295 12.370 ;
      RECT -1.275 10.340 -1.105 12.370 ;
      RECT -1.905 10.340 -1.735 12.370 ;
      RECT -3.095 10.340 -2.925 12.370 ;
      RECT -4.285 10.350 -4.115 11.360 ;
      RECT -0.715 10.350 -0.545 11.360 ;
      RECT -0.085 10.350 0.085 11.360 ;
      RECT 0.545 10.350 0.715 11.360 ;
      RECT -3.655 10.350 -3.485 11.360 ;
      RECT 4.115 10.350 4.285 11.360 ;
      RECT 3.485 10.350 3.655 11.360 ;
      RECT -6.265 10.350 -6.095 11.360 ;
      RECT -6.895 10.350 -6.725 11.360 ;
      RECT 6.725 10.350 6.895 11.360 ;
      RECT 6.095 10.350 6.265 11.360 ;
      RECT -5.705 10.395 -5.535 10.735 ;
      RECT -5.075 10.395 -4.905 10.735 ;
      RECT 5.535 10.395 5.705 10.735 ;
      RECT 4.905 10.395 5.075 10.735 ;
      RECT -4.050 9.950 -3.600 10.120 ;
      RECT -0.335 9.950 0.335 10.120 ;
      RECT 6.330 9.950 6.780 10.120 ;
      RECT 5.140 9.950 5.590 10.120 ;
      RECT 3.600 9.950 4.050 10.120 ;
      RECT 2.310 9.950 2.860 10.120 ;
      RECT -6.780 9.950 -6.330 10.120 ;
      RECT -5.590 9.950 -5.140 10.120 ;
      RECT -1.670 9.950 -1.220 10.120 ;
      RECT -2.860 9.950 -2.310 10.120 ;
      RECT 1.220 9.950 1.670 10.120 ;
    LAYER met1 ;
      POLYGON -7.495 8.865 -7.225 8.865 -7.225 12.625 -6.925 12.625 -6.925 10.530 -6.695 10.530 -6.695 12.625 -7.495 12.625 ;
      POLYGON -1.690 8.355 -1.735 8.355 -1.735 10.490 -1.705 10.490 -1.705 12.220 -2.495 12.220 -2.495 10.490 -1.905 10.490 -1.905 8.355 -1.950 8.355 -1.950 8.035 -1.690 8.035 ;
      POLYGON 2.925 7.385 2.895 7.385 2.895 8.955 3.290 8.955 3.290 9.275 3.245 9.275 3.245 12.220 2.895 12.220 2.895 10.490 3.075 10.490 3.075 9.275 2.680 9.275 2.680 8.955 2.725 8.955 2.725 7.385 2.695 7.385 2.695 7.020 2.925 7.020 ;
      POLYGON 1.950 8.355 1.905 8.355 1.905 10.490 2.495 10.490 2.495 12.220 1.705 12.220 1.705 10.490 1.735 10.490 1.735 8.355 1.690 8.355 1.690 8.035 1.950 8.035 ;
      POLYGON -2.695 7.385 -2.725 7.385 -2.725 8.495 -2.680 8.495 -2.680 8.815 -3.075 8.815 -3.075 10.490 -2.895 10.490 -2.895 12.220 -3.245 12.220 -3.245 8.815 -3.290 8.815 -3.290 8.495 -2.895 8.495 -2.895 7.385 -2.925 7.385 -2.925 7.020 -2.695 7.020 ;
      POLYGON -3.885 7.880 -3.915 7.880 -3.915 9.415 -3.870 9.415 -3.870 9.735 -4.115 9.735 -4.115 10.530 -4.085 10.530 -4.085 11.180 -4.315 11.180 -4.315 10.530 -4.285 10.530 -4.285 9.735 -4.330 9.735 -4.330 9.415 -4.085 9.415 -4.085 7.880 -4.115 7.880 -4.115 7.590 -3.885 7.590 ;
      POLYGON 0.545 7.345 0.515 7.345 0.515 7.575 0.910 7.575 0.910 7.895 0.865 7.895 0.865 11.180 0.515 11.180 0.515 10.530 0.695 10.530 0.695 7.895 0.300 7.895 0.300 7.575 0.345 7.575 0.345 7.345 0.315 7.345 0.315 6.980 0.545 6.980 ;
      POLYGON -6.065 7.385 -6.095 7.385 -6.095 7.575 -6.050 7.575 -6.050 7.895 -6.095 7.895 -6.095 10.530 -6.065 10.530 -6.065 11.180 -6.295 11.180 -6.295 10.530 -6.265 10.530 -6.265 7.895 -6.310 7.895 -6.310 7.575 -6.265 7.575 -6.265 7.385 -6.295 7.385 -6.295 7.020 -6.065 7.020 ;
      POLYGON 4.115 7.880 4.085 7.880 4.085 9.415 4.330 9.415 4.330 9.735 4.285 9.735 4.285 10.530 4.315 10.530 4.315 11.180 4.085 11.180 4.085 10.530 4.115 10.530 4.115 9.735 3.870 9.735 3.870 9.415 3.915 9.415 3.915 7.880 3.885 7.880 3.885 7.590 4.115 7.590 ;
      POLYGON 6.295 7.385 6.265 7.385 6.265 7.575 6.310 7.575 6.310 7.895 6.265 7.895 6.265 10.530 6.295 10.530 6.295 11.180 6.065 11.180 6.065 10.530 6.095 10.530 6.095 7.895 6.050 7.895 6.050 7.575 6.095 7.575 6.095 7.385 6.065 7.385 6.065 7.020 6.295 7.020 ;
      POLYGON -0.315 7.345 -0.345 7.345 -0.345 7.575 -0.300 7.575 -0.300 7.895 -0.695 7.895 -0.695 10.530 -0.515 10.530 -0.515 11.180 -0.865 11.180 -0.865 7.895 -0.910 7.895 -0.910 7.575 -0.515 7.575 -0.515 7.345 -0.545 7.345 -0.545 6.980 -0.315 6.980 ;
      POLYGON 5.105 7.275 5.075 7.275 5.075 8.035 5.120 8.035 5.120 8.355 5.075 8.355 5.075 10.420 5.105 10.420 5.105 10.785 4.875 10.785 4.875 10.420 4.905 10.420 4.905 8.355 4.860 8.355 4.860 8.035 4.905 8.035 4.905 7.275 4.875 7.275 4.875 6.625 5.105 6.625 ;
      POLYGON -4.875 7.275 -4.905 7.275 -4.905 8.035 -4.860 8.035 -4.860 8.355 -4.905 8.355 -4.905 10.420 -4.875 10.420 -4.875 10.785 -5.105 10.785 -5.105 10.420 -5.075 10.420 -5.075 8.355 -5.120 8.355 -5.120 8.035 -5.075 8.035 -5.075 7.275 -5.105 7.275 -5.105 6.625 -4.875 6.625 ;
      POLYGON 0.115 7.880 0.085 7.880 0.085 9.875 0.130 9.875 0.130 10.195 -0.130 10.195 -0.130 9.875 -0.085 9.875 -0.085 7.880 -0.115 7.880 -0.115 7.590 0.115 7.590 ;
      RECT 3.555 9.875 3.815 10.195 ;
      RECT -3.815 9.875 -3.555 10.195 ;
      POLYGON 6.710 7.880 6.680 7.880 6.680 8.035 6.725 8.035 6.725 8.355 6.680 8.355 6.680 9.890 6.810 9.890 6.810 10.180 6.510 10.180 6.510 8.355 6.465 8.355 6.465 8.035 6.510 8.035 6.510 7.880 6.480 7.880 6.480 7.590 6.710 7.590 ;
      POLYGON -1.175 7.895 -1.220 7.895 -1.220 9.890 -1.190 9.890 -1.190 10.180 -1.420 10.180 -1.420 9.890 -1.390 9.890 -1.390 7.895 -1.435 7.895 -1.435 7.575 -1.175 7.575 ;
      POLYGON 1.435 7.895 1.390 7.895 1.390 9.890 1.420 9.890 1.420 10.180 1.190 10.180 1.190 9.890 1.220 9.890 1.220 7.895 1.175 7.895 1.175 7.575 1.435 7.575 ;
      POLYGON -2.280 7.880 -2.310 7.880 -2.310 8.955 -2.265 8.955 -2.265 9.275 -2.310 9.275 -2.310 9.890 -2.280 9.890 -2.280 10.180 -2.510 10.180 -2.510 9.890 -2.480 9.890 -2.480 9.275 -2.525 9.275 -2.525 8.955 -2.480 8.955 -2.480 7.880 -2.510 7.880 -2.510 7.590 -2.280 7.590 ;
      POLYGON -6.480 7.880 -6.510 7.880 -6.510 8.035 -6.465 8.035 -6.465 8.355 -6.510 8.355 -6.510 10.180 -6.810 10.180 -6.810 9.890 -6.680 9.890 -6.680 8.355 -6.725 8.355 -6.725 8.035 -6.680 8.035 -6.680 7.880 -6.710 7.880 -6.710 7.590 -6.480 7.590 ;
      POLYGON -5.290 7.880 -5.320 7.880 -5.320 8.495 -5.275 8.495 -5.275 8.815 -5.320 8.815 -5.320 10.180 -5.620 10.180 -5.620 9.890 -5.490 9.890 -5.490 8.815 -5.535 8.815 -5.535 8.495 -5.490 8.495 -5.490 7.880 -5.520 7.880 -5.520 7.590 -5.290 7.590 ;
      POLYGON 2.510 7.880 2.480 7.880 2.480 8.495 2.525 8.495 2.525 8.815 2.480 8.815 2.480 9.890 2.510 9.890 2.510 10.180 2.280 10.180 2.280 9.890 2.310 9.890 2.310 8.815 2.265 8.815 2.265 8.495 2.310 8.495 2.310 7.880 2.280 7.880 2.280 7.590 2.510 7.590 ;
      POLYGON 5.520 7.880 5.490 7.880 5.490 8.955 5.535 8.955 5.535 9.275 5.490 9.275 5.490 9.890 5.620 9.890 5.620 10.180 5.320 10.180 5.320 9.275 5.275 9.275 5.275 8.955 5.320 8.955 5.320 7.880 5.290 7.880 5.290 7.590 5.520 7.590 ;
      POLYGON 4.545 7.315 4.515 7.315 4.515 8.955 4.560 8.955 4.560 9.275 4.300 9.275 4.300 8.955 4.345 8.955 4.345 7.315 4.315 7.315 4.315 5.585 4.545 5.585 ;
      POLYGON 3.685 7.315 3.655 7.315 3.655 8.955 3.700 8.955 3.700 9.275 3.440 9.275 3.440 8.955 3.485 8.955 3.485 7.315 3.455 7.315 3.455 5.585 3.685 5.585 ;
      POLYGON -4.315 7.315 -4.345 7.315 -4.345 8.495 -4.300 8.495 -4.300 8.815 -4.560 8.815 -4.560 8.495 -4.515 8.495 -4.515 7.315 -4.545 7.315 -4.545 5.585 -4.315 5.585 ;
      POLYGON -3.455 7.315 -3.485 7.315 -3.485 8.495 -3.440 8.495 -3.440 8.815 -3.700 8.815 -3.700 8.495 -3.655 8.495 -3.655 7.315 -3.685 7.315 -3.685 5.585 -3.455 5.585 ;
      POLYGON -7.025 2.015 -4.565 2.015 -4.565 2.380 -7.025 2.380 -7.025 2.850 -4.175 2.850 -4.175 3.140 -7.025 3.140 -7.025 3.330 -4.175 3.330 -4.175 3.620 -7.025 3.620 -7.025 4.090 -4.565 4.090 -4.565 4.455 -7.025 4.455 -7.025 4.930 7.025 4.930 7.025 4.455 4.565 4.455 4.565 4.090 7.025 4.090 7.025 3.620 4.175 3.620 4.175 3.330 7.025 3.330 7.025 3.140 4.175 3.140 4.175 2.850 7.025 2.850 7.025 2.380 4.565 2.380 4.565 2.015 7.025 2.015 7.025 0.290 7.295 0.290 7.295 7.350 7.025 7.350 7.025 5.220 6.725 5.220 6.725 7.385 6.495 7.385 6.495 5.220 5.535 5.220 5.535 7.275 5.305 7.275 5.305 5.220 4.115 5.220 4.115 7.315 3.885 7.315 3.885 5.220 2.495 5.220 2.495 7.385 2.265 7.385 2.265 5.220 0.115 5.220 0.115 7.345 -0.115 7.345 -0.115 5.220 -2.265 5.220 -2.265 7.385 -2.495 7.385 -2.495 5.220 -3.885 5.220 -3.885 7.315 -4.115 7.315 -4.115 5.220 -5.305 5.220 -5.305 7.275 -5.535 7.275 -5.535 5.220 -6.495 5.220 -6.495 7.385 -6.725 7.385 -6.725 5.220 -7.025 5.220 -7.025 7.350 -7.295 7.350 -7.295 0.290 -7.025 0.290 ;
      POLYGON 2.455 4.300 2.470 4.300 2.470 4.620 2.210 4.620 2.210 4.300 2.225 4.300 2.225 4.090 2.455 4.090 ;
      POLYGON 0.895 4.300 0.910 4.300 0.910 4.620 0.650 4.620 0.650 4.300 0.665 4.300 0.665 4.090 0.895 4.090 ;
      POLYGON 4.015 4.300 4.030 4.300 4.030 4.620 3.770 4.620 3.770 4.300 3.785 4.300 3.785 4.090 4.015 4.090 ;
      POLYGON 3.235 4.455 3.005 4.455 3.005 1.250 1.675 1.250 1.675 4.455 1.445 4.455 1.445 1.250 0.115 1.250 0.115 4.455 -0.115 4.455 -0.115 1.250 -1.445 1.250 -1.445 4.455 -1.675 4.455 -1.675 1.250 -3.005 1.250 -3.005 4.455 -3.235 4.455 -3.235 1.020 3.235 1.020 ;
      POLYGON -0.650 4.160 -0.665 4.160 -0.665 4.455 -0.895 4.455 -0.895 4.160 -0.910 4.160 -0.910 3.840 -0.650 3.840 ;
      POLYGON -3.770 4.160 -3.785 4.160 -3.785 4.455 -4.015 4.455 -4.015 4.160 -4.030 4.160 -4.030 3.840 -3.770 3.840 ;
      POLYGON -2.210 4.160 -2.225 4.160 -2.225 4.455 -2.455 4.455 -2.455 4.160 -2.470 4.160 -2.470 3.840 -2.210 3.840 ;
      POLYGON 0.505 3.140 0.475 3.140 0.475 3.315 0.520 3.315 0.520 3.635 0.260 3.635 0.260 3.315 0.305 3.315 0.305 3.140 0.275 3.140 0.275 2.850 0.505 2.850 ;
      RECT -0.920 3.315 -0.660 3.635 ;
      POLYGON 0.920 3.155 0.875 3.155 0.875 3.330 0.905 3.330 0.905 3.620 0.675 3.620 0.675 3.330 0.705 3.330 0.705 3.155 0.660 3.155 0.660 2.835 0.920 2.835 ;
      RECT -0.520 2.835 -0.260 3.155 ;
      POLYGON -3.785 2.310 -3.770 2.310 -3.770 2.630 -4.030 2.630 -4.030 2.310 -4.015 2.310 -4.015 2.015 -3.785 2.015 ;
      POLYGON -0.665 2.310 -0.650 2.310 -0.650 2.630 -0.910 2.630 -0.910 2.310 -0.895 2.310 -0.895 2.015 -0.665 2.015 ;
      POLYGON -2.225 2.310 -2.210 2.310 -2.210 2.630 -2.470 2.630 -2.470 2.310 -2.455 2.310 -2.455 2.015 -2.225 2.015 ;
      POLYGON 4.030 2.170 4.015 2.170 4.015 2.380 3.785 2.380 3.785 2.170 3.770 2.170 3.770 1.850 4.030 1.850 ;
      POLYGON 0.910 2.170 0.895 2.170 0.895 2.380 0.665 2.380 0.665 2.170 0.650 2.170 0.650 1.850 0.910 1.850 ;
      POLYGON 2.470 2.170 2.455 2.170 2.455 2.380 2.225 2.380 2.225 2.170 2.210 2.170 2.210 1.850 2.470 1.850 ;
      RECT -1.245 0.545 -0.985 0.865 ;
      RECT -5.735 10.420 -5.505 12.625 ;
      RECT -3.685 10.530 -3.455 12.625 ;
      RECT -1.305 10.490 -1.075 12.625 ;
      RECT -0.115 10.530 0.115 12.625 ;
      RECT 1.075 10.490 1.305 12.625 ;
      RECT 3.455 10.530 3.685 12.625 ;
      RECT 5.505 10.420 5.735 12.625 ;
      RECT 6.695 10.530 6.925 12.625 ;
      RECT 7.225 8.865 7.495 12.625 ;
      POLYGON 1.460 0.820 -0.765 0.820 -0.765 0.590 1.170 0.590 1.170 0.290 1.460 0.290 ;
    LAYER met2 ;
      POLYGON 0.185 9.965 3.525 9.965 3.525 9.905 3.845 9.905 3.845 9.965 3.870 9.965 3.870 10.105 3.845 10.105 3.845 10.165 3.525 10.165 3.525 10.105 0.185 10.105 0.185 10.175 -0.185 10.175 -0.185 10.105 -3.525 10.105 -3.525 10.165 -3.845 10.165 -3.845 10.105 -3.870 10.105 -3.870 9.965 -3.845 9.965 -3.845 9.905 -3.525 9.905 -3.525 9.965 -0.185 9.965 -0.185 9.895 0.185 9.895 ;
      POLYGON 0.965 9.505 4.040 9.505 4.040 9.445 4.360 9.445 4.360 9.505 4.385 9.505 4.385 9.645 4.360 9.645 4.360 9.705 4.040 9.705 4.040 9.645 0.965 9.645 0.965 9.715 0.595 9.715 0.595 9.435 0.965 9.435 ;
      POLYGON -0.595 9.715 -0.965 9.715 -0.965 9.645 -4.040 9.645 -4.040 9.705 -4.360 9.705 -4.360 9.645 -4.385 9.645 -4.385 9.505 -4.360 9.505 -4.360 9.445 -4.040 9.445 -4.040 9.505 -0.965 9.505 -0.965 9.435 -0.595 9.435 ;
      POLYGON -2.235 9.045 2.650 9.045 2.650 8.985 3.730 8.985 3.730 9.045 4.270 9.045 4.270 8.985 4.590 8.985 4.590 9.045 5.245 9.045 5.245 8.985 5.565 8.985 5.565 9.045 5.690 9.045 5.690 9.185 5.565 9.185 5.565 9.245 5.245 9.245 5.245 9.185 4.590 9.185 4.590 9.245 4.270 9.245 4.270 9.185 3.730 9.185 3.730 9.245 2.650 9.245 2.650 9.185 -2.235 9.185 -2.235 9.245 -2.555 9.245 -2.555 9.185 -5.690 9.185 -5.690 9.045 -2.555 9.045 -2.555 8.985 -2.235 8.985 ;
      POLYGON -5.245 8.585 -4.590 8.585 -4.590 8.525 -4.270 8.525 -4.270 8.585 -3.730 8.585 -3.730 8.525 -2.650 8.525 -2.650 8.585 2.235 8.585 2.235 8.525 2.555 8.525 2.555 8.585 5.690 8.585 5.690 8.725 2.555 8.725 2.555 8.785 2.235 8.785 2.235 8.725 -2.650 8.725 -2.650 8.785 -3.730 8.785 -3.730 8.725 -4.270 8.725 -4.270 8.785 -4.590 8.785 -4.590 8.725 -5.245 8.725 -5.245 8.785 -5.565 8.785 -5.565 8.725 -5.690 8.725 -5.690 8.585 -5.565 8.585 -5.565 8.525 -5.245 8.525 ;
      POLYGON -6.435 8.125 -5.150 8.125 -5.150 8.065 -4.830 8.065 -4.830 8.125 -4.805 8.125 -4.805 8.265 -4.830 8.265 -4.830 8.325 -5.150 8.325 -5.150 8.265 -6.435 8.265 -6.435 8.325 -6.755 8.325 -6.755 8.265 -6.880 8.265 -6.880 8.125 -6.755 8.125 -6.755 8.065 -6.435 8.065 ;
      POLYGON 5.150 8.125 6.435 8.125 6.435 8.065 6.755 8.065 6.755 8.125 6.880 8.125 6.880 8.265 6.755 8.265 6.755 8.325 6.435 8.325 6.435 8.265 5.150 8.265 5.150 8.325 4.830 8.325 4.830 8.265 4.805 8.265 4.805 8.125 4.830 8.125 4.830 8.065 5.150 8.065 ;
      POLYGON -1.660 8.125 1.660 8.125 1.660 8.065 1.980 8.065 1.980 8.125 2.565 8.125 2.565 8.265 1.980 8.265 1.980 8.325 1.660 8.325 1.660 8.265 -1.660 8.265 -1.660 8.325 -1.980 8.325 -1.980 8.265 -2.565 8.265 -2.565 8.125 -1.980 8.125 -1.980 8.065 -1.660 8.065 ;
      POLYGON -5.795 7.875 -6.165 7.875 -6.165 7.865 -6.340 7.865 -6.340 7.805 -6.365 7.805 -6.365 7.665 -6.340 7.665 -6.340 7.605 -6.165 7.605 -6.165 7.595 -5.795 7.595 ;
      POLYGON 6.165 7.605 6.340 7.605 6.340 7.665 6.365 7.665 6.365 7.805 6.340 7.805 6.340 7.865 6.165 7.865 6.165 7.875 5.795 7.875 5.795 7.595 6.165 7.595 ;
      POLYGON -0.270 7.665 0.270 7.665 0.270 7.605 1.465 7.605 1.465 7.665 1.490 7.665 1.490 7.805 1.465 7.805 1.465 7.865 0.270 7.865 0.270 7.805 -0.270 7.805 -0.270 7.865 -1.465 7.865 -1.465 7.805 -1.490 7.805 -1.490 7.665 -1.465 7.665 -1.465 7.605 -0.270 7.605 ;
      POLYGON -0.595 4.390 0.620 4.390 0.620 4.330 0.940 4.330 0.940 4.390 2.180 4.390 2.180 4.330 2.500 4.330 2.500 4.390 3.740 4.390 3.740 4.330 4.060 4.330 4.060 4.590 3.740 4.590 3.740 4.530 2.500 4.530 2.500 4.590 2.180 4.590 2.180 4.530 0.940 4.530 0.940 4.590 0.620 4.590 0.620 4.530 -0.595 4.530 -0.595 4.600 -0.965 4.600 -0.965 4.320 -0.595 4.320 ;
      POLYGON 0.965 4.140 0.595 4.140 0.595 4.070 -0.620 4.070 -0.620 4.130 -0.940 4.130 -0.940 4.070 -2.180 4.070 -2.180 4.130 -2.500 4.130 -2.500 4.070 -3.740 4.070 -3.740 4.130 -4.060 4.130 -4.060 3.870 -3.740 3.870 -3.740 3.930 -2.500 3.930 -2.500 3.870 -2.180 3.870 -2.180 3.930 -0.940 3.930 -0.940 3.870 -0.620 3.870 -0.620 3.930 0.595 3.930 0.595 3.860 0.965 3.860 ;
      POLYGON 2.025 3.405 2.040 3.405 2.040 3.545 2.025 3.545 2.025 3.615 1.655 3.615 1.655 3.545 0.550 3.545 0.550 3.605 0.230 3.605 0.230 3.545 -0.630 3.545 -0.630 3.605 -0.950 3.605 -0.950 3.545 -2.040 3.545 -2.040 3.405 -0.950 3.405 -0.950 3.345 -0.630 3.345 -0.630 3.405 0.230 3.405 0.230 3.345 0.550 3.345 0.550 3.405 1.655 3.405 1.655 3.335 2.025 3.335 ;
      POLYGON -1.655 2.925 -0.550 2.925 -0.550 2.865 -0.230 2.865 -0.230 2.925 0.630 2.925 0.630 2.865 0.950 2.865 0.950 2.925 2.040 2.925 2.040 3.065 0.950 3.065 0.950 3.125 0.630 3.125 0.630 3.065 -0.230 3.065 -0.230 3.125 -0.550 3.125 -0.550 3.065 -1.655 3.065 -1.655 3.135 -2.025 3.135 -2.025 3.065 -2.040 3.065 -2.040 2.925 -2.025 2.925 -2.025 2.855 -1.655 2.855 ;
      POLYGON -0.595 2.610 -0.965 2.610 -0.965 2.540 -2.180 2.540 -2.180 2.600 -2.500 2.600 -2.500 2.540 -3.740 2.540 -3.740 2.600 -4.060 2.600 -4.060 2.340 -3.740 2.340 -3.740 2.400 -2.500 2.400 -2.500 2.340 -2.180 2.340 -2.180 2.400 -0.965 2.400 -0.965 2.330 -0.595 2.330 ;
      POLYGON 0.965 1.940 2.180 1.940 2.180 1.880 2.500 1.880 2.500 1.940 3.740 1.940 3.740 1.880 4.060 1.880 4.060 2.140 3.740 2.140 3.740 2.080 2.500 2.080 2.500 2.140 2.180 2.140 2.180 2.080 0.965 2.080 0.965 2.150 0.595 2.150 0.595 1.870 0.965 1.870 ;
      POLYGON 0.185 0.845 -0.185 0.845 -0.185 0.835 -1.275 0.835 -1.275 0.575 -0.185 0.575 -0.185 0.565 0.185 0.565 ;
    LAYER met3 ;
      RECT -6.145 7.570 -5.815 12.765 ;
      RECT 5.815 7.570 6.145 12.765 ;
      RECT -0.190 9.715 0.190 10.355 ;
      RECT 0.615 1.845 0.945 9.740 ;
      RECT -0.945 2.305 -0.615 9.740 ;
      RECT -2.005 0.205 -1.675 3.640 ;
      RECT 1.675 0.205 2.005 3.640 ;
      POLYGON 0.165 0.385 0.190 0.385 0.190 1.025 -0.190 1.025 -0.190 0.385 -0.165 0.385 -0.165 0.205 0.165 0.205 ;
    LAYER met4 ;
      RECT -0.165 0.540 0.165 10.200 ;
  END
END doubletail

END LIBRARY
