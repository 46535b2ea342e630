# Made by: python -m bridgepads.lef bp_level_up
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO bp_level_up
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN bp_level_up 0.000 0.000 ;
  SIZE 28.300 BY 23.840 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.770 1.100 10.970 ;
    END
  END a
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.370 1.100 9.570 ;
    END
  END rst
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.200 13.570 28.300 13.770 ;
    END
  END y
  PIN y_n
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.200 14.270 28.300 14.470 ;
    END
  END y_n
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 11.140 20.820 12.400 21.340 ;
    END
  END vddio
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 20.820 1.100 21.340 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 2.500 1.100 3.020 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 9.340 0.700 27.500 1.220 ;
      RECT 9.340 1.220 9.860 10.780 ;
      RECT 26.980 1.220 27.500 10.780 ;
      RECT 11.140 2.500 25.700 3.020 ;
      RECT 11.140 3.020 11.660 8.980 ;
      RECT 12.310 3.020 12.510 7.660 ;
      RECT 13.840 3.020 14.040 7.660 ;
      RECT 17.160 3.020 17.360 7.660 ;
      RECT 17.860 3.020 18.060 7.660 ;
      RECT 19.520 3.020 19.720 7.660 ;
      RECT 20.220 3.020 20.420 7.810 ;
      RECT 21.750 3.020 21.950 7.810 ;
      RECT 23.280 3.020 23.480 7.810 ;
      RECT 25.180 3.020 25.700 8.980 ;
      POLYGON 14.670 3.620 14.670 7.660 14.870 7.660 14.870 3.820 16.330 3.820 16.330 7.660 16.530 7.660 16.530 3.620 ;
      POLYGON 15.500 4.000 15.500 8.085 15.455 8.085 15.455 8.375 15.745 8.375 15.745 8.085 15.700 8.085 15.700 4.000 ;
      POLYGON 18.690 4.000 18.690 8.085 18.645 8.085 18.645 8.375 18.935 8.375 18.935 8.085 18.890 8.085 18.890 4.000 ;
      POLYGON 21.050 5.850 21.050 8.085 21.005 8.085 21.005 8.375 21.295 8.375 21.295 8.085 21.250 8.085 21.250 5.850 ;
      POLYGON 22.580 5.850 22.580 8.085 22.535 8.085 22.535 8.375 22.825 8.375 22.825 8.085 22.780 8.085 22.780 5.850 ;
      POLYGON 24.110 5.850 24.110 8.085 24.065 8.085 24.065 8.375 24.355 8.375 24.355 8.085 24.310 8.085 24.310 5.850 ;
      POLYGON 13.140 7.400 13.140 8.085 13.095 8.085 13.095 8.375 13.385 8.375 13.385 8.085 13.340 8.085 13.340 7.400 ;
      RECT 12.265 8.085 12.905 8.375 ;
      RECT 13.795 8.085 14.435 8.375 ;
      RECT 14.625 8.085 15.265 8.375 ;
      RECT 15.935 8.085 16.575 8.375 ;
      RECT 16.765 8.085 17.405 8.375 ;
      RECT 17.815 8.085 18.455 8.375 ;
      RECT 19.125 8.085 19.765 8.375 ;
      RECT 20.175 8.085 20.815 8.375 ;
      RECT 21.705 8.085 22.345 8.375 ;
      RECT 23.235 8.085 23.875 8.375 ;
      RECT 0.910 8.570 3.310 9.690 ;
      RECT 11.140 8.980 25.700 9.500 ;
      POLYGON 1.860 9.910 1.860 10.725 1.820 10.725 1.820 11.015 1.860 11.015 1.860 12.540 2.070 12.540 2.070 11.015 2.110 11.015 2.110 10.725 2.070 10.725 2.070 9.910 ;
      POLYGON 2.370 9.910 2.370 11.425 2.330 11.425 2.330 11.715 2.370 11.715 2.370 12.540 2.580 12.540 2.580 11.715 2.620 11.715 2.620 11.425 2.580 11.425 2.580 9.910 ;
      RECT 9.340 10.780 27.500 11.300 ;
      RECT 9.340 12.540 27.500 13.060 ;
      RECT 0.910 12.760 3.310 13.880 ;
      RECT 9.340 13.060 9.860 22.620 ;
      RECT 26.980 13.060 27.500 22.620 ;
      RECT 11.140 14.340 25.700 14.860 ;
      RECT 11.140 14.860 11.660 20.820 ;
      RECT 25.180 14.860 25.700 20.820 ;
      RECT 12.265 15.460 12.905 15.750 ;
      POLYGON 13.095 15.460 13.095 15.750 13.140 15.750 13.140 16.435 13.340 16.435 13.340 15.750 13.385 15.750 13.385 15.460 ;
      RECT 14.475 15.460 15.190 15.750 ;
      POLYGON 15.455 15.460 15.455 15.750 15.500 15.750 15.500 16.975 15.700 16.975 15.700 15.750 15.745 15.750 15.745 15.460 ;
      RECT 17.665 15.460 18.380 15.750 ;
      POLYGON 18.645 15.460 18.645 15.750 18.690 15.750 18.690 16.975 18.890 16.975 18.890 15.750 18.935 15.750 18.935 15.460 ;
      RECT 21.705 15.460 22.345 15.750 ;
      POLYGON 22.535 15.460 22.535 15.750 22.580 15.750 22.580 19.835 22.780 19.835 22.780 15.750 22.825 15.750 22.825 15.460 ;
      RECT 23.235 15.460 23.875 15.750 ;
      POLYGON 24.065 15.460 24.065 15.750 24.110 15.750 24.110 19.835 24.310 19.835 24.310 15.750 24.355 15.750 24.355 15.460 ;
      RECT 14.520 16.035 14.720 20.820 ;
      RECT 17.710 16.035 17.910 20.820 ;
      RECT 12.310 16.175 12.510 20.820 ;
      RECT 21.750 16.175 21.950 20.820 ;
      RECT 23.280 16.175 23.480 20.820 ;
      RECT 11.140 20.820 25.700 21.340 ;
      RECT 9.340 22.620 27.500 23.140 ;
    LAYER Metal2 ;
      POLYGON 1.100 2.500 1.100 3.020 1.050 3.020 1.050 9.130 1.165 9.130 1.165 9.275 1.455 9.275 1.455 9.130 1.570 9.130 1.570 3.020 5.910 3.020 5.910 22.620 0.100 22.620 0.100 23.140 28.200 23.140 28.200 22.620 6.430 22.620 6.430 3.020 28.200 3.020 28.200 2.500 ;
      POLYGON 12.265 8.085 12.265 8.375 12.310 8.375 12.310 9.325 12.265 9.325 12.265 9.615 12.310 9.615 12.310 15.460 12.265 15.460 12.265 15.750 12.555 15.750 12.555 15.460 12.510 15.460 12.510 9.615 12.555 9.615 12.555 9.325 12.510 9.325 12.510 8.375 12.555 8.375 12.555 8.085 ;
      POLYGON 13.095 8.085 13.095 8.375 13.140 8.375 13.140 10.025 13.095 10.025 13.095 10.315 13.140 10.315 13.140 15.460 13.095 15.460 13.095 15.750 13.385 15.750 13.385 15.460 13.340 15.460 13.340 10.315 13.385 10.315 13.385 10.025 13.340 10.025 13.340 8.375 13.385 8.375 13.385 8.085 ;
      POLYGON 13.795 8.085 13.795 8.375 13.840 8.375 13.840 10.025 13.795 10.025 13.795 10.315 14.085 10.315 14.085 10.025 14.040 10.025 14.040 8.375 14.085 8.375 14.085 8.085 ;
      POLYGON 14.625 8.085 14.625 8.375 14.670 8.375 14.670 10.725 14.625 10.725 14.625 11.015 14.915 11.015 14.915 10.725 14.870 10.725 14.870 8.375 14.915 8.375 14.915 8.085 ;
      POLYGON 15.455 8.085 15.455 8.375 15.500 8.375 15.500 12.825 15.455 12.825 15.455 13.115 15.500 13.115 15.500 15.460 15.455 15.460 15.455 15.750 15.745 15.750 15.745 15.460 15.700 15.460 15.700 13.115 15.745 13.115 15.745 12.825 15.700 12.825 15.700 8.375 15.745 8.375 15.745 8.085 ;
      POLYGON 16.285 8.085 16.285 8.375 16.330 8.375 16.330 10.725 16.285 10.725 16.285 11.015 16.575 11.015 16.575 10.725 16.530 10.725 16.530 8.375 16.575 8.375 16.575 8.085 ;
      POLYGON 17.115 8.085 17.115 8.375 17.160 8.375 17.160 10.025 17.115 10.025 17.115 10.315 17.405 10.315 17.405 10.025 17.360 10.025 17.360 8.375 17.405 8.375 17.405 8.085 ;
      POLYGON 17.815 8.085 17.815 8.375 17.860 8.375 17.860 11.425 17.815 11.425 17.815 11.715 18.105 11.715 18.105 11.425 18.060 11.425 18.060 8.375 18.105 8.375 18.105 8.085 ;
      POLYGON 18.645 8.085 18.645 8.375 18.690 8.375 18.690 12.125 18.645 12.125 18.645 12.415 18.690 12.415 18.690 15.460 18.645 15.460 18.645 15.750 18.935 15.750 18.935 15.460 18.890 15.460 18.890 12.415 18.935 12.415 18.935 12.125 18.890 12.125 18.890 8.375 18.935 8.375 18.935 8.085 ;
      POLYGON 19.475 8.085 19.475 8.375 19.520 8.375 19.520 11.425 19.475 11.425 19.475 11.715 19.765 11.715 19.765 11.425 19.720 11.425 19.720 8.375 19.765 8.375 19.765 8.085 ;
      POLYGON 20.175 8.085 20.175 8.375 20.220 8.375 20.220 9.325 20.175 9.325 20.175 9.615 20.465 9.615 20.465 9.325 20.420 9.325 20.420 8.375 20.465 8.375 20.465 8.085 ;
      POLYGON 21.005 8.085 21.005 8.375 21.050 8.375 21.050 12.125 21.005 12.125 21.005 12.415 21.295 12.415 21.295 12.125 21.250 12.125 21.250 8.375 21.295 8.375 21.295 8.085 ;
      POLYGON 21.705 8.085 21.705 8.375 21.750 8.375 21.750 12.825 21.705 12.825 21.705 13.115 21.750 13.115 21.750 15.460 21.705 15.460 21.705 15.750 21.995 15.750 21.995 15.460 21.950 15.460 21.950 13.115 21.995 13.115 21.995 12.825 21.950 12.825 21.950 8.375 21.995 8.375 21.995 8.085 ;
      POLYGON 22.535 8.085 22.535 8.375 22.580 8.375 22.580 13.525 22.535 13.525 22.535 13.815 22.580 13.815 22.580 15.460 22.535 15.460 22.535 15.750 22.825 15.750 22.825 15.460 22.780 15.460 22.780 13.815 22.825 13.815 22.825 13.525 22.780 13.525 22.780 8.375 22.825 8.375 22.825 8.085 ;
      POLYGON 23.235 8.085 23.235 8.375 23.280 8.375 23.280 12.125 23.235 12.125 23.235 12.415 23.280 12.415 23.280 15.460 23.235 15.460 23.235 15.750 23.525 15.750 23.525 15.460 23.480 15.460 23.480 12.415 23.525 12.415 23.525 12.125 23.480 12.125 23.480 8.375 23.525 8.375 23.525 8.085 ;
      POLYGON 24.065 8.085 24.065 8.375 24.110 8.375 24.110 14.225 24.065 14.225 24.065 14.515 24.110 14.515 24.110 15.460 24.065 15.460 24.065 15.750 24.355 15.750 24.355 15.460 24.310 15.460 24.310 14.515 24.355 14.515 24.355 14.225 24.310 14.225 24.310 8.375 24.355 8.375 24.355 8.085 ;
      RECT 1.820 10.570 2.110 11.170 ;
      POLYGON 11.255 10.895 11.255 11.040 11.140 11.040 11.140 20.820 11.660 20.820 11.660 11.040 11.545 11.040 11.545 10.895 ;
      RECT 2.330 11.270 2.620 11.870 ;
      POLYGON 14.475 12.125 14.475 12.415 14.520 12.415 14.520 15.460 14.475 15.460 14.475 15.750 14.765 15.750 14.765 15.460 14.720 15.460 14.720 12.415 14.765 12.415 14.765 12.125 ;
      POLYGON 17.665 12.825 17.665 13.115 17.710 13.115 17.710 15.460 17.665 15.460 17.665 15.750 17.955 15.750 17.955 15.460 17.910 15.460 17.910 13.115 17.955 13.115 17.955 12.825 ;
      POLYGON 1.165 13.175 1.165 13.320 1.050 13.320 1.050 20.820 1.100 20.820 1.100 21.340 1.570 21.340 1.570 13.320 1.455 13.320 1.455 13.175 ;
      RECT 12.400 20.820 25.700 21.340 ;
    LAYER Metal3 ;
      POLYGON 12.265 9.325 12.265 9.370 1.100 9.370 1.100 9.570 12.265 9.570 12.265 9.615 12.555 9.615 12.555 9.570 20.175 9.570 20.175 9.615 20.465 9.615 20.465 9.325 20.175 9.325 20.175 9.370 12.555 9.370 12.555 9.325 ;
      POLYGON 13.095 10.025 13.095 10.315 13.385 10.315 13.385 10.270 13.795 10.270 13.795 10.315 14.085 10.315 14.085 10.270 17.115 10.270 17.115 10.315 17.405 10.315 17.405 10.025 17.115 10.025 17.115 10.070 14.085 10.070 14.085 10.025 13.795 10.025 13.795 10.070 13.385 10.070 13.385 10.025 ;
      POLYGON 1.820 10.725 1.820 10.770 1.100 10.770 1.100 10.970 1.820 10.970 1.820 11.015 2.110 11.015 2.110 10.970 14.625 10.970 14.625 11.015 14.915 11.015 14.915 10.970 16.285 10.970 16.285 11.015 16.575 11.015 16.575 10.725 16.285 10.725 16.285 10.770 14.915 10.770 14.915 10.725 14.625 10.725 14.625 10.770 2.110 10.770 2.110 10.725 ;
      POLYGON 2.330 11.425 2.330 11.715 2.620 11.715 2.620 11.670 17.815 11.670 17.815 11.715 18.105 11.715 18.105 11.670 19.475 11.670 19.475 11.715 19.765 11.715 19.765 11.425 19.475 11.425 19.475 11.470 18.105 11.470 18.105 11.425 17.815 11.425 17.815 11.470 2.620 11.470 2.620 11.425 ;
      POLYGON 14.475 12.125 14.475 12.415 14.765 12.415 14.765 12.370 18.645 12.370 18.645 12.415 18.935 12.415 18.935 12.370 21.005 12.370 21.005 12.415 21.295 12.415 21.295 12.370 23.235 12.370 23.235 12.415 23.525 12.415 23.525 12.125 23.235 12.125 23.235 12.170 21.295 12.170 21.295 12.125 21.005 12.125 21.005 12.170 18.935 12.170 18.935 12.125 18.645 12.125 18.645 12.170 14.765 12.170 14.765 12.125 ;
      POLYGON 15.455 12.825 15.455 13.115 15.745 13.115 15.745 13.070 17.665 13.070 17.665 13.115 17.955 13.115 17.955 13.070 21.705 13.070 21.705 13.115 21.995 13.115 21.995 12.825 21.705 12.825 21.705 12.870 17.955 12.870 17.955 12.825 17.665 12.825 17.665 12.870 15.745 12.870 15.745 12.825 ;
      POLYGON 22.535 13.525 22.535 13.815 22.825 13.815 22.825 13.770 27.200 13.770 27.200 13.570 22.825 13.570 22.825 13.525 ;
      POLYGON 24.065 14.225 24.065 14.515 24.355 14.515 24.355 14.470 27.200 14.470 27.200 14.270 24.355 14.270 24.355 14.225 ;
  END
END bp_level_up

END LIBRARY
