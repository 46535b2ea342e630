# Made by: python -m bridgepads.lef bp_schmitt
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO bp_schmitt
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN bp_schmitt 0.000 0.000 ;
  SIZE 32.000 BY 21.320 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.160 7.745 1.260 7.945 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.900 10.545 32.000 10.745 ;
    END
  END y
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.760 18.300 4.020 18.820 ;
    END
  END vddio
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 21.100 18.300 22.360 18.820 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.500 1.260 3.020 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.960 0.700 13.000 1.220 ;
      RECT 19.300 0.700 26.300 1.220 ;
      RECT 0.960 1.220 1.480 8.260 ;
      RECT 12.480 1.220 13.000 8.260 ;
      RECT 19.300 1.220 19.820 8.260 ;
      RECT 25.780 1.220 26.300 8.260 ;
      RECT 2.760 2.500 11.200 3.020 ;
      RECT 21.100 2.500 24.500 3.020 ;
      RECT 2.760 3.020 3.280 6.460 ;
      RECT 3.930 3.020 4.130 4.950 ;
      RECT 6.990 3.020 7.190 4.970 ;
      RECT 8.520 3.020 8.720 4.980 ;
      RECT 10.680 3.020 11.200 6.460 ;
      RECT 21.100 3.020 21.620 6.460 ;
      RECT 22.270 3.020 22.470 4.950 ;
      RECT 23.980 3.020 24.500 6.460 ;
      POLYGON 4.760 3.930 4.760 5.255 4.715 5.255 4.715 5.545 5.005 5.545 5.005 5.255 4.960 5.255 4.960 3.930 ;
      POLYGON 7.820 4.030 7.820 5.255 7.775 5.255 7.775 5.545 8.065 5.545 8.065 5.255 8.020 5.255 8.020 4.030 ;
      POLYGON 23.100 4.570 23.100 5.255 23.055 5.255 23.055 5.545 23.345 5.545 23.345 5.255 23.300 5.255 23.300 4.570 ;
      POLYGON 9.600 4.720 9.600 5.255 9.555 5.255 9.555 5.545 9.845 5.545 9.845 5.255 9.800 5.255 9.800 4.720 ;
      RECT 3.885 5.255 4.525 5.545 ;
      RECT 6.945 5.255 7.585 5.545 ;
      RECT 8.475 5.255 9.240 5.545 ;
      RECT 22.225 5.255 22.865 5.545 ;
      RECT 2.760 6.460 11.200 6.980 ;
      RECT 21.100 6.460 24.500 6.980 ;
      RECT 29.000 7.645 31.400 8.765 ;
      RECT 0.960 8.260 13.000 8.780 ;
      RECT 19.300 8.260 26.300 8.780 ;
      POLYGON 29.950 8.985 29.950 9.800 29.910 9.800 29.910 10.090 29.950 10.090 29.950 11.615 30.160 11.615 30.160 10.090 30.200 10.090 30.200 9.800 30.160 9.800 30.160 8.985 ;
      POLYGON 30.460 8.985 30.460 10.500 30.420 10.500 30.420 10.790 30.460 10.790 30.460 11.615 30.670 11.615 30.670 10.790 30.710 10.790 30.710 10.500 30.670 10.500 30.670 8.985 ;
      RECT 0.960 10.020 13.000 10.540 ;
      RECT 19.300 10.020 26.300 10.540 ;
      RECT 0.960 10.540 1.480 20.100 ;
      RECT 12.480 10.540 13.000 20.100 ;
      RECT 19.300 10.540 19.820 20.100 ;
      RECT 25.780 10.540 26.300 20.100 ;
      RECT 2.760 11.820 11.200 12.340 ;
      RECT 21.100 11.820 24.500 12.340 ;
      RECT 29.000 11.835 31.400 12.955 ;
      RECT 2.760 12.340 3.280 18.300 ;
      RECT 10.680 12.340 11.200 18.300 ;
      RECT 21.100 12.340 21.620 18.300 ;
      RECT 23.980 12.340 24.500 18.300 ;
      RECT 3.885 12.940 4.525 13.230 ;
      POLYGON 4.715 12.940 4.715 13.230 4.760 13.230 4.760 17.315 4.960 17.315 4.960 13.230 5.005 13.230 5.005 12.940 ;
      RECT 5.415 12.940 6.055 13.230 ;
      POLYGON 6.245 12.940 6.245 13.230 6.290 13.230 6.290 17.315 6.490 17.315 6.490 13.230 6.535 13.230 6.535 12.940 ;
      RECT 6.945 12.940 7.585 13.230 ;
      POLYGON 7.775 12.940 7.775 13.230 7.820 13.230 7.820 14.455 8.020 14.455 8.020 13.230 8.065 13.230 8.065 12.940 ;
      RECT 8.475 12.940 9.240 13.230 ;
      POLYGON 9.555 12.940 9.555 13.230 9.600 13.230 9.600 14.455 9.800 14.455 9.800 13.230 9.845 13.230 9.845 12.940 ;
      RECT 22.225 12.940 22.865 13.230 ;
      POLYGON 23.055 12.940 23.055 13.230 23.100 13.230 23.100 14.455 23.300 14.455 23.300 13.230 23.345 13.230 23.345 12.940 ;
      RECT 6.990 13.515 7.190 18.300 ;
      RECT 8.520 13.515 8.720 18.300 ;
      RECT 22.270 13.515 22.470 18.300 ;
      RECT 3.930 13.535 4.130 18.300 ;
      RECT 5.460 13.535 5.660 18.300 ;
      RECT 2.760 18.300 11.200 18.820 ;
      RECT 21.100 18.300 24.500 18.820 ;
      RECT 0.960 20.100 13.000 20.620 ;
      RECT 19.300 20.100 26.300 20.620 ;
    LAYER Metal2 ;
      POLYGON 1.260 2.500 1.260 3.020 15.890 3.020 15.890 20.100 0.260 20.100 0.260 20.620 31.900 20.620 31.900 20.100 16.410 20.100 16.410 3.020 29.140 3.020 29.140 8.205 29.255 8.205 29.255 8.350 29.545 8.350 29.545 8.205 29.660 8.205 29.660 3.020 31.900 3.020 31.900 2.500 ;
      POLYGON 3.885 5.255 3.885 5.545 3.930 5.545 3.930 7.700 3.885 7.700 3.885 7.990 3.930 7.990 3.930 12.940 3.885 12.940 3.885 13.230 4.175 13.230 4.175 12.940 4.130 12.940 4.130 7.990 4.175 7.990 4.175 7.700 4.130 7.700 4.130 5.545 4.175 5.545 4.175 5.255 ;
      POLYGON 4.715 5.255 4.715 5.545 4.760 5.545 4.760 8.400 4.715 8.400 4.715 8.690 4.760 8.690 4.760 12.940 4.715 12.940 4.715 13.230 5.005 13.230 5.005 12.940 4.960 12.940 4.960 8.690 5.005 8.690 5.005 8.400 4.960 8.400 4.960 5.545 5.005 5.545 5.005 5.255 ;
      POLYGON 6.945 5.255 6.945 5.545 6.990 5.545 6.990 8.400 6.945 8.400 6.945 8.690 6.990 8.690 6.990 12.940 6.945 12.940 6.945 13.230 7.235 13.230 7.235 12.940 7.190 12.940 7.190 8.690 7.235 8.690 7.235 8.400 7.190 8.400 7.190 5.545 7.235 5.545 7.235 5.255 ;
      POLYGON 7.775 5.255 7.775 5.545 7.820 5.545 7.820 9.100 7.775 9.100 7.775 9.390 7.820 9.390 7.820 12.940 7.775 12.940 7.775 13.230 8.065 13.230 8.065 12.940 8.020 12.940 8.020 9.390 8.065 9.390 8.065 9.100 8.020 9.100 8.020 5.545 8.065 5.545 8.065 5.255 ;
      POLYGON 8.475 5.255 8.475 5.545 8.520 5.545 8.520 9.100 8.475 9.100 8.475 9.390 8.520 9.390 8.520 12.940 8.475 12.940 8.475 13.230 8.765 13.230 8.765 12.940 8.720 12.940 8.720 9.390 8.765 9.390 8.765 9.100 8.720 9.100 8.720 5.545 8.765 5.545 8.765 5.255 ;
      POLYGON 9.555 5.255 9.555 5.545 9.600 5.545 9.600 8.400 9.555 8.400 9.555 8.690 9.600 8.690 9.600 12.940 9.555 12.940 9.555 13.230 9.845 13.230 9.845 12.940 9.800 12.940 9.800 8.690 9.845 8.690 9.845 8.400 9.800 8.400 9.800 5.545 9.845 5.545 9.845 5.255 ;
      POLYGON 22.225 5.255 22.225 5.545 22.270 5.545 22.270 9.100 22.225 9.100 22.225 9.390 22.270 9.390 22.270 12.940 22.225 12.940 22.225 13.230 22.515 13.230 22.515 12.940 22.470 12.940 22.470 9.390 22.515 9.390 22.515 9.100 22.470 9.100 22.470 5.545 22.515 5.545 22.515 5.255 ;
      POLYGON 23.055 5.255 23.055 5.545 23.100 5.545 23.100 9.800 23.055 9.800 23.055 10.090 23.100 10.090 23.100 12.940 23.055 12.940 23.055 13.230 23.345 13.230 23.345 12.940 23.300 12.940 23.300 10.090 23.345 10.090 23.345 9.800 23.300 9.800 23.300 5.545 23.345 5.545 23.345 5.255 ;
      POLYGON 5.460 5.400 5.460 7.700 5.415 7.700 5.415 7.990 5.460 7.990 5.460 12.940 5.415 12.940 5.415 13.230 5.705 13.230 5.705 12.940 5.660 12.940 5.660 7.990 5.705 7.990 5.705 7.700 5.660 7.700 5.660 5.400 ;
      POLYGON 6.290 5.400 6.290 8.400 6.245 8.400 6.245 8.690 6.290 8.690 6.290 12.940 6.245 12.940 6.245 13.230 6.535 13.230 6.535 12.940 6.490 12.940 6.490 8.690 6.535 8.690 6.535 8.400 6.490 8.400 6.490 5.400 ;
      POLYGON 2.875 8.375 2.875 8.520 2.760 8.520 2.760 18.300 3.280 18.300 3.280 8.520 3.165 8.520 3.165 8.375 ;
      POLYGON 21.215 8.375 21.215 8.520 21.100 8.520 21.100 18.300 21.620 18.300 21.620 8.520 21.505 8.520 21.505 8.375 ;
      RECT 29.910 9.645 30.200 10.245 ;
      RECT 30.420 10.345 30.710 10.945 ;
      POLYGON 29.255 12.250 29.255 12.395 29.140 12.395 29.140 18.300 22.360 18.300 22.360 18.820 31.900 18.820 31.900 18.300 29.660 18.300 29.660 12.395 29.545 12.395 29.545 12.250 ;
      RECT 4.020 18.300 11.200 18.820 ;
    LAYER Metal3 ;
      POLYGON 3.885 7.700 3.885 7.745 1.260 7.745 1.260 7.945 3.885 7.945 3.885 7.990 4.175 7.990 4.175 7.945 5.415 7.945 5.415 7.990 5.705 7.990 5.705 7.700 5.415 7.700 5.415 7.745 4.175 7.745 4.175 7.700 ;
      POLYGON 4.715 8.400 4.715 8.690 5.005 8.690 5.005 8.645 6.245 8.645 6.245 8.690 6.535 8.690 6.535 8.645 6.945 8.645 6.945 8.690 7.235 8.690 7.235 8.645 9.555 8.645 9.555 8.690 9.845 8.690 9.845 8.400 9.555 8.400 9.555 8.445 7.235 8.445 7.235 8.400 6.945 8.400 6.945 8.445 6.535 8.445 6.535 8.400 6.245 8.400 6.245 8.445 5.005 8.445 5.005 8.400 ;
      POLYGON 7.775 9.100 7.775 9.390 8.065 9.390 8.065 9.345 8.475 9.345 8.475 9.390 8.765 9.390 8.765 9.345 22.225 9.345 22.225 9.390 22.515 9.390 22.515 9.100 22.225 9.100 22.225 9.145 8.765 9.145 8.765 9.100 8.475 9.100 8.475 9.145 8.065 9.145 8.065 9.100 ;
      POLYGON 23.055 9.800 23.055 10.090 23.345 10.090 23.345 10.045 29.910 10.045 29.910 10.090 30.200 10.090 30.200 9.800 29.910 9.800 29.910 9.845 23.345 9.845 23.345 9.800 ;
      POLYGON 30.420 10.500 30.420 10.790 30.710 10.790 30.710 10.745 30.900 10.745 30.900 10.545 30.710 10.545 30.710 10.500 ;
  END
END bp_schmitt

END LIBRARY
