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
  SIZE 31.180 BY 23.840 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.720 1.100 9.920 ;
    END
  END a
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.020 1.100 9.220 ;
    END
  END rst
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.080 13.920 31.180 14.120 ;
    END
  END y
  PIN y_n
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.080 14.620 31.180 14.820 ;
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
      RECT 9.340 0.700 30.380 1.220 ;
      RECT 9.340 1.220 9.860 10.780 ;
      RECT 29.860 1.220 30.380 10.780 ;
      RECT 11.140 2.500 28.580 3.020 ;
      RECT 11.140 3.020 11.660 8.980 ;
      RECT 12.310 3.020 12.510 7.660 ;
      RECT 13.840 3.020 14.040 7.660 ;
      RECT 17.160 3.020 17.360 7.660 ;
      RECT 17.860 3.020 18.060 7.660 ;
      RECT 19.520 3.020 19.720 7.660 ;
      RECT 20.220 3.020 20.420 7.810 ;
      RECT 22.580 3.020 22.780 7.660 ;
      RECT 23.280 3.020 23.480 7.810 ;
      RECT 24.810 3.020 25.010 7.810 ;
      RECT 26.340 3.020 26.540 7.660 ;
      RECT 28.060 3.020 28.580 8.980 ;
      POLYGON 16.285 3.575 16.285 3.620 14.670 3.620 14.670 7.660 14.870 7.660 14.870 3.820 16.285 3.820 16.285 3.865 16.330 3.865 16.330 7.660 16.530 7.660 16.530 3.865 16.575 3.865 16.575 3.575 ;
      POLYGON 15.500 4.000 15.500 8.085 15.455 8.085 15.455 8.375 15.745 8.375 15.745 8.085 15.700 8.085 15.700 4.000 ;
      POLYGON 18.690 4.000 18.690 8.085 18.645 8.085 18.645 8.375 18.935 8.375 18.935 8.085 18.890 8.085 18.890 4.000 ;
      POLYGON 21.050 5.850 21.050 8.085 21.005 8.085 21.005 8.375 21.295 8.375 21.295 8.085 21.250 8.085 21.250 5.850 ;
      POLYGON 24.110 5.850 24.110 8.085 24.065 8.085 24.065 8.375 24.355 8.375 24.355 8.085 24.310 8.085 24.310 5.850 ;
      POLYGON 25.640 5.850 25.640 8.085 25.595 8.085 25.595 8.375 25.885 8.375 25.885 8.085 25.840 8.085 25.840 5.850 ;
      POLYGON 13.140 7.400 13.140 8.085 13.095 8.085 13.095 8.375 13.385 8.375 13.385 8.085 13.340 8.085 13.340 7.400 ;
      POLYGON 21.750 7.400 21.750 8.085 21.705 8.085 21.705 8.375 21.995 8.375 21.995 8.085 21.950 8.085 21.950 7.400 ;
      POLYGON 27.170 7.400 27.170 8.085 27.125 8.085 27.125 8.375 27.415 8.375 27.415 8.085 27.370 8.085 27.370 7.400 ;
      RECT 0.910 7.520 3.310 8.640 ;
      RECT 12.265 8.085 12.905 8.375 ;
      RECT 13.795 8.085 14.435 8.375 ;
      RECT 14.625 8.085 15.265 8.375 ;
      RECT 15.935 8.085 16.575 8.375 ;
      RECT 16.765 8.085 17.405 8.375 ;
      RECT 17.815 8.085 18.455 8.375 ;
      RECT 19.125 8.085 19.765 8.375 ;
      RECT 20.175 8.085 20.815 8.375 ;
      RECT 22.185 8.085 22.825 8.375 ;
      RECT 23.235 8.085 23.875 8.375 ;
      RECT 24.765 8.085 25.405 8.375 ;
      RECT 26.295 8.085 26.935 8.375 ;
      POLYGON 1.860 8.860 1.860 9.675 1.820 9.675 1.820 9.965 1.860 9.965 1.860 11.490 2.070 11.490 2.070 9.965 2.110 9.965 2.110 9.675 2.070 9.675 2.070 8.860 ;
      POLYGON 2.370 8.860 2.370 10.375 2.330 10.375 2.330 10.665 2.370 10.665 2.370 11.490 2.580 11.490 2.580 10.665 2.620 10.665 2.620 10.375 2.580 10.375 2.580 8.860 ;
      RECT 11.140 8.980 28.580 9.500 ;
      RECT 9.340 10.780 30.380 11.300 ;
      RECT 0.910 11.710 3.310 12.830 ;
      RECT 9.340 12.540 30.380 13.060 ;
      RECT 9.340 13.060 9.860 22.620 ;
      RECT 29.860 13.060 30.380 22.620 ;
      RECT 11.140 14.340 28.580 14.860 ;
      RECT 11.140 14.860 11.660 20.820 ;
      RECT 28.060 14.860 28.580 20.820 ;
      RECT 12.265 15.460 12.905 15.750 ;
      POLYGON 13.095 15.460 13.095 15.750 13.140 15.750 13.140 16.435 13.340 16.435 13.340 15.750 13.385 15.750 13.385 15.460 ;
      RECT 14.625 15.460 15.265 15.750 ;
      POLYGON 15.455 15.460 15.455 15.750 15.500 15.750 15.500 16.385 15.700 16.385 15.700 15.750 15.745 15.750 15.745 15.460 ;
      RECT 17.815 15.460 18.455 15.750 ;
      POLYGON 18.645 15.460 18.645 15.750 18.690 15.750 18.690 16.385 18.890 16.385 18.890 15.750 18.935 15.750 18.935 15.460 ;
      RECT 23.235 15.460 23.875 15.750 ;
      POLYGON 24.065 15.460 24.065 15.750 24.110 15.750 24.110 19.835 24.310 19.835 24.310 15.750 24.355 15.750 24.355 15.460 ;
      RECT 24.765 15.460 25.405 15.750 ;
      POLYGON 25.595 15.460 25.595 15.750 25.640 15.750 25.640 19.835 25.840 19.835 25.840 15.750 25.885 15.750 25.885 15.460 ;
      RECT 26.295 15.460 26.935 15.750 ;
      POLYGON 27.125 15.460 27.125 15.750 27.170 15.750 27.170 16.435 27.370 16.435 27.370 15.750 27.415 15.750 27.415 15.460 ;
      RECT 14.670 16.125 14.870 20.820 ;
      RECT 17.860 16.125 18.060 20.820 ;
      RECT 12.310 16.175 12.510 20.820 ;
      RECT 23.280 16.175 23.480 20.820 ;
      RECT 24.810 16.175 25.010 20.820 ;
      RECT 26.340 16.175 26.540 20.820 ;
      RECT 11.140 20.820 28.580 21.340 ;
      RECT 9.340 22.620 30.380 23.140 ;
    LAYER Metal2 ;
      POLYGON 1.100 2.500 1.100 3.020 1.050 3.020 1.050 8.080 1.165 8.080 1.165 8.225 1.455 8.225 1.455 8.080 1.570 8.080 1.570 3.020 5.910 3.020 5.910 22.620 0.100 22.620 0.100 23.140 31.080 23.140 31.080 22.620 6.430 22.620 6.430 3.020 31.080 3.020 31.080 2.500 ;
      POLYGON 16.285 3.575 16.285 3.865 16.575 3.865 16.575 3.820 27.625 3.820 27.625 3.865 27.915 3.865 27.915 3.575 27.625 3.575 27.625 3.620 16.575 3.620 16.575 3.575 ;
      POLYGON 12.265 8.085 12.265 8.375 12.310 8.375 12.310 8.975 12.265 8.975 12.265 9.265 12.310 9.265 12.310 15.460 12.265 15.460 12.265 15.750 12.555 15.750 12.555 15.460 12.510 15.460 12.510 9.265 12.555 9.265 12.555 8.975 12.510 8.975 12.510 8.375 12.555 8.375 12.555 8.085 ;
      POLYGON 13.095 8.085 13.095 8.375 13.140 8.375 13.140 11.775 13.095 11.775 13.095 12.065 13.140 12.065 13.140 15.460 13.095 15.460 13.095 15.750 13.385 15.750 13.385 15.460 13.340 15.460 13.340 12.065 13.385 12.065 13.385 11.775 13.340 11.775 13.340 8.375 13.385 8.375 13.385 8.085 ;
      POLYGON 13.795 8.085 13.795 8.375 13.840 8.375 13.840 11.775 13.795 11.775 13.795 12.065 14.085 12.065 14.085 11.775 14.040 11.775 14.040 8.375 14.085 8.375 14.085 8.085 ;
      POLYGON 14.625 8.085 14.625 8.375 14.670 8.375 14.670 9.675 14.625 9.675 14.625 9.965 14.915 9.965 14.915 9.675 14.870 9.675 14.870 8.375 14.915 8.375 14.915 8.085 ;
      POLYGON 15.455 8.085 15.455 8.375 15.500 8.375 15.500 12.475 15.455 12.475 15.455 12.765 15.500 12.765 15.500 15.460 15.455 15.460 15.455 15.750 15.745 15.750 15.745 15.460 15.700 15.460 15.700 12.765 15.745 12.765 15.745 12.475 15.700 12.475 15.700 8.375 15.745 8.375 15.745 8.085 ;
      POLYGON 16.285 8.085 16.285 8.375 16.330 8.375 16.330 9.675 16.285 9.675 16.285 9.965 16.575 9.965 16.575 9.675 16.530 9.675 16.530 8.375 16.575 8.375 16.575 8.085 ;
      POLYGON 17.115 8.085 17.115 8.375 17.160 8.375 17.160 11.775 17.115 11.775 17.115 12.065 17.405 12.065 17.405 11.775 17.360 11.775 17.360 8.375 17.405 8.375 17.405 8.085 ;
      POLYGON 17.815 8.085 17.815 8.375 17.860 8.375 17.860 10.375 17.815 10.375 17.815 10.665 18.105 10.665 18.105 10.375 18.060 10.375 18.060 8.375 18.105 8.375 18.105 8.085 ;
      POLYGON 18.645 8.085 18.645 8.375 18.690 8.375 18.690 11.075 18.645 11.075 18.645 11.365 18.690 11.365 18.690 15.460 18.645 15.460 18.645 15.750 18.935 15.750 18.935 15.460 18.890 15.460 18.890 11.365 18.935 11.365 18.935 11.075 18.890 11.075 18.890 8.375 18.935 8.375 18.935 8.085 ;
      POLYGON 19.475 8.085 19.475 8.375 19.520 8.375 19.520 10.375 19.475 10.375 19.475 10.665 19.765 10.665 19.765 10.375 19.720 10.375 19.720 8.375 19.765 8.375 19.765 8.085 ;
      POLYGON 20.175 8.085 20.175 8.375 20.220 8.375 20.220 8.975 20.175 8.975 20.175 9.265 20.465 9.265 20.465 8.975 20.420 8.975 20.420 8.375 20.465 8.375 20.465 8.085 ;
      POLYGON 21.005 8.085 21.005 8.375 21.050 8.375 21.050 11.075 21.005 11.075 21.005 11.365 21.295 11.365 21.295 11.075 21.250 11.075 21.250 8.375 21.295 8.375 21.295 8.085 ;
      POLYGON 21.705 8.085 21.705 8.375 21.750 8.375 21.750 11.075 21.705 11.075 21.705 11.365 21.995 11.365 21.995 11.075 21.950 11.075 21.950 8.375 21.995 8.375 21.995 8.085 ;
      POLYGON 22.535 8.085 22.535 8.375 22.580 8.375 22.580 12.475 22.535 12.475 22.535 12.765 22.825 12.765 22.825 12.475 22.780 12.475 22.780 8.375 22.825 8.375 22.825 8.085 ;
      POLYGON 23.235 8.085 23.235 8.375 23.280 8.375 23.280 12.475 23.235 12.475 23.235 12.765 23.280 12.765 23.280 15.460 23.235 15.460 23.235 15.750 23.525 15.750 23.525 15.460 23.480 15.460 23.480 12.765 23.525 12.765 23.525 12.475 23.480 12.475 23.480 8.375 23.525 8.375 23.525 8.085 ;
      POLYGON 24.065 8.085 24.065 8.375 24.110 8.375 24.110 13.875 24.065 13.875 24.065 14.165 24.110 14.165 24.110 15.460 24.065 15.460 24.065 15.750 24.355 15.750 24.355 15.460 24.310 15.460 24.310 14.165 24.355 14.165 24.355 13.875 24.310 13.875 24.310 8.375 24.355 8.375 24.355 8.085 ;
      POLYGON 24.765 8.085 24.765 8.375 24.810 8.375 24.810 11.075 24.765 11.075 24.765 11.365 24.810 11.365 24.810 15.460 24.765 15.460 24.765 15.750 25.055 15.750 25.055 15.460 25.010 15.460 25.010 11.365 25.055 11.365 25.055 11.075 25.010 11.075 25.010 8.375 25.055 8.375 25.055 8.085 ;
      POLYGON 25.595 8.085 25.595 8.375 25.640 8.375 25.640 14.575 25.595 14.575 25.595 14.865 25.640 14.865 25.640 15.460 25.595 15.460 25.595 15.750 25.885 15.750 25.885 15.460 25.840 15.460 25.840 14.865 25.885 14.865 25.885 14.575 25.840 14.575 25.840 8.375 25.885 8.375 25.885 8.085 ;
      POLYGON 26.295 8.085 26.295 8.375 26.340 8.375 26.340 11.075 26.295 11.075 26.295 11.365 26.585 11.365 26.585 11.075 26.540 11.075 26.540 8.375 26.585 8.375 26.585 8.085 ;
      POLYGON 27.125 8.085 27.125 8.375 27.170 8.375 27.170 12.475 27.125 12.475 27.125 12.765 27.415 12.765 27.415 12.475 27.370 12.475 27.370 8.375 27.415 8.375 27.415 8.085 ;
      RECT 1.820 9.520 2.110 10.120 ;
      RECT 2.330 10.220 2.620 10.820 ;
      POLYGON 11.255 10.895 11.255 11.040 11.140 11.040 11.140 20.820 11.660 20.820 11.660 11.040 11.545 11.040 11.545 10.895 ;
      POLYGON 14.625 11.075 14.625 11.365 14.670 11.365 14.670 15.460 14.625 15.460 14.625 15.750 14.915 15.750 14.915 15.460 14.870 15.460 14.870 11.365 14.915 11.365 14.915 11.075 ;
      POLYGON 26.295 11.775 26.295 12.065 26.340 12.065 26.340 15.460 26.295 15.460 26.295 15.750 26.585 15.750 26.585 15.460 26.540 15.460 26.540 12.065 26.585 12.065 26.585 11.775 ;
      POLYGON 1.165 12.125 1.165 12.270 1.050 12.270 1.050 20.820 1.100 20.820 1.100 21.340 1.570 21.340 1.570 12.270 1.455 12.270 1.455 12.125 ;
      POLYGON 17.815 12.475 17.815 12.765 17.860 12.765 17.860 15.460 17.815 15.460 17.815 15.750 18.105 15.750 18.105 15.460 18.060 15.460 18.060 12.765 18.105 12.765 18.105 12.475 ;
      POLYGON 27.125 13.175 27.125 13.465 27.170 13.465 27.170 15.460 27.125 15.460 27.125 15.750 27.415 15.750 27.415 15.460 27.370 15.460 27.370 13.465 27.415 13.465 27.415 13.175 ;
      RECT 12.400 20.820 28.580 21.340 ;
    LAYER Metal3 ;
      POLYGON 27.625 3.575 27.625 3.865 27.670 3.865 27.670 13.220 27.415 13.220 27.415 13.175 27.125 13.175 27.125 13.465 27.415 13.465 27.415 13.420 27.870 13.420 27.870 3.865 27.915 3.865 27.915 3.575 ;
      POLYGON 12.265 8.975 12.265 9.020 1.100 9.020 1.100 9.220 12.265 9.220 12.265 9.265 12.555 9.265 12.555 9.220 20.175 9.220 20.175 9.265 20.465 9.265 20.465 8.975 20.175 8.975 20.175 9.020 12.555 9.020 12.555 8.975 ;
      POLYGON 1.820 9.675 1.820 9.720 1.100 9.720 1.100 9.920 1.820 9.920 1.820 9.965 2.110 9.965 2.110 9.920 14.625 9.920 14.625 9.965 14.915 9.965 14.915 9.920 16.285 9.920 16.285 9.965 16.575 9.965 16.575 9.675 16.285 9.675 16.285 9.720 14.915 9.720 14.915 9.675 14.625 9.675 14.625 9.720 2.110 9.720 2.110 9.675 ;
      POLYGON 2.330 10.375 2.330 10.665 2.620 10.665 2.620 10.620 17.815 10.620 17.815 10.665 18.105 10.665 18.105 10.620 19.475 10.620 19.475 10.665 19.765 10.665 19.765 10.375 19.475 10.375 19.475 10.420 18.105 10.420 18.105 10.375 17.815 10.375 17.815 10.420 2.620 10.420 2.620 10.375 ;
      POLYGON 14.625 11.075 14.625 11.365 14.915 11.365 14.915 11.320 18.645 11.320 18.645 11.365 18.935 11.365 18.935 11.320 21.005 11.320 21.005 11.365 21.295 11.365 21.295 11.320 21.705 11.320 21.705 11.365 21.995 11.365 21.995 11.320 24.765 11.320 24.765 11.365 25.055 11.365 25.055 11.320 26.295 11.320 26.295 11.365 26.585 11.365 26.585 11.075 26.295 11.075 26.295 11.120 25.055 11.120 25.055 11.075 24.765 11.075 24.765 11.120 21.995 11.120 21.995 11.075 21.705 11.075 21.705 11.120 21.295 11.120 21.295 11.075 21.005 11.075 21.005 11.120 18.935 11.120 18.935 11.075 18.645 11.075 18.645 11.120 14.915 11.120 14.915 11.075 ;
      POLYGON 13.095 11.775 13.095 12.065 13.385 12.065 13.385 12.020 13.795 12.020 13.795 12.065 14.085 12.065 14.085 12.020 17.115 12.020 17.115 12.065 17.405 12.065 17.405 12.020 26.295 12.020 26.295 12.065 26.585 12.065 26.585 11.775 26.295 11.775 26.295 11.820 17.405 11.820 17.405 11.775 17.115 11.775 17.115 11.820 14.085 11.820 14.085 11.775 13.795 11.775 13.795 11.820 13.385 11.820 13.385 11.775 ;
      POLYGON 15.455 12.475 15.455 12.765 15.745 12.765 15.745 12.720 17.815 12.720 17.815 12.765 18.105 12.765 18.105 12.720 22.535 12.720 22.535 12.765 22.825 12.765 22.825 12.720 23.235 12.720 23.235 12.765 23.525 12.765 23.525 12.720 27.125 12.720 27.125 12.765 27.415 12.765 27.415 12.475 27.125 12.475 27.125 12.520 23.525 12.520 23.525 12.475 23.235 12.475 23.235 12.520 22.825 12.520 22.825 12.475 22.535 12.475 22.535 12.520 18.105 12.520 18.105 12.475 17.815 12.475 17.815 12.520 15.745 12.520 15.745 12.475 ;
      POLYGON 24.065 13.875 24.065 14.165 24.355 14.165 24.355 14.120 30.080 14.120 30.080 13.920 24.355 13.920 24.355 13.875 ;
      POLYGON 25.595 14.575 25.595 14.865 25.885 14.865 25.885 14.820 30.080 14.820 30.080 14.620 25.885 14.620 25.885 14.575 ;
  END
END bp_level_up

END LIBRARY
