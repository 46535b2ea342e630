# Made by: python -m bridgepads.lef bp_nonoverlap
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO bp_nonoverlap
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN bp_nonoverlap 0.000 0.000 ;
  SIZE 23.360 BY 22.040 ;
  PIN p
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.755 1.100 6.955 ;
    END
  END p
  PIN n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.155 1.100 8.355 ;
    END
  END n
  PIN pg
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.260 10.955 23.360 11.155 ;
    END
  END pg
  PIN ng
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.260 11.655 23.360 11.855 ;
    END
  END ng
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.600 19.020 3.860 19.540 ;
    END
  END vddio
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
      RECT 0.800 0.700 22.560 1.220 ;
      RECT 0.800 1.220 1.320 8.980 ;
      RECT 22.040 1.220 22.560 8.980 ;
      RECT 2.600 2.500 20.760 3.020 ;
      RECT 2.600 3.020 3.120 7.180 ;
      RECT 4.600 3.020 4.800 5.770 ;
      RECT 6.260 3.020 6.460 5.770 ;
      RECT 6.960 3.020 7.160 5.780 ;
      RECT 9.320 3.020 9.520 5.780 ;
      RECT 10.850 3.020 11.050 5.780 ;
      RECT 12.380 3.020 12.580 5.780 ;
      RECT 14.260 3.020 14.460 5.780 ;
      RECT 16.140 3.020 16.340 5.780 ;
      RECT 18.020 3.020 18.220 5.690 ;
      RECT 20.240 3.020 20.760 7.180 ;
      RECT 7.790 3.820 7.990 5.780 ;
      POLYGON 8.620 3.820 8.620 6.055 8.575 6.055 8.575 6.345 8.865 6.345 8.865 6.055 8.820 6.055 8.820 3.820 ;
      POLYGON 10.150 3.820 10.150 6.055 10.105 6.055 10.105 6.345 10.395 6.345 10.395 6.055 10.350 6.055 10.350 3.820 ;
      POLYGON 11.680 3.820 11.680 6.055 11.635 6.055 11.635 6.345 11.925 6.345 11.925 6.055 11.880 6.055 11.880 3.820 ;
      POLYGON 19.200 4.410 19.200 6.055 19.155 6.055 19.155 6.345 19.445 6.345 19.445 6.055 19.400 6.055 19.400 4.410 ;
      POLYGON 5.430 4.830 5.430 6.055 5.385 6.055 5.385 6.345 5.675 6.345 5.675 6.055 5.630 6.055 5.630 4.830 ;
      POLYGON 13.560 5.520 13.560 6.055 13.515 6.055 13.515 6.345 13.805 6.345 13.805 6.055 13.760 6.055 13.760 5.520 ;
      POLYGON 15.440 5.520 15.440 6.055 15.395 6.055 15.395 6.345 15.685 6.345 15.685 6.055 15.640 6.055 15.640 5.520 ;
      POLYGON 17.320 5.520 17.320 6.055 17.275 6.055 17.275 6.345 17.565 6.345 17.565 6.055 17.520 6.055 17.520 5.520 ;
      RECT 4.555 6.055 5.195 6.345 ;
      RECT 5.865 6.055 6.505 6.345 ;
      RECT 6.915 6.055 7.555 6.345 ;
      RECT 7.745 6.055 8.385 6.345 ;
      RECT 9.275 6.055 9.915 6.345 ;
      RECT 10.805 6.055 11.445 6.345 ;
      RECT 12.335 6.055 13.150 6.345 ;
      RECT 14.215 6.055 15.030 6.345 ;
      RECT 16.095 6.055 16.910 6.345 ;
      RECT 17.975 6.055 18.790 6.345 ;
      RECT 2.600 7.180 20.760 7.700 ;
      RECT 0.800 8.980 22.560 9.500 ;
      RECT 0.800 10.740 22.560 11.260 ;
      RECT 0.800 11.260 1.320 20.820 ;
      RECT 22.040 11.260 22.560 20.820 ;
      RECT 2.600 12.540 20.760 13.060 ;
      RECT 2.600 13.060 3.120 19.020 ;
      RECT 20.240 13.060 20.760 19.020 ;
      RECT 3.725 13.660 4.365 13.950 ;
      RECT 4.555 13.660 5.195 13.950 ;
      POLYGON 5.385 13.660 5.385 13.950 5.430 13.950 5.430 16.185 5.630 16.185 5.630 13.950 5.675 13.950 5.675 13.660 ;
      RECT 6.085 13.660 6.725 13.950 ;
      POLYGON 6.915 13.660 6.915 13.950 6.960 13.950 6.960 15.175 7.160 15.175 7.160 13.950 7.205 13.950 7.205 13.660 ;
      RECT 7.395 13.660 8.035 13.950 ;
      RECT 9.275 13.660 9.915 13.950 ;
      POLYGON 10.105 13.660 10.105 13.950 10.150 13.950 10.150 18.035 10.350 18.035 10.350 13.950 10.395 13.950 10.395 13.660 ;
      RECT 10.805 13.660 11.445 13.950 ;
      POLYGON 11.635 13.660 11.635 13.950 11.680 13.950 11.680 18.035 11.880 18.035 11.880 13.950 11.925 13.950 11.925 13.660 ;
      RECT 12.335 13.660 13.150 13.950 ;
      POLYGON 13.515 13.660 13.515 13.950 13.560 13.950 13.560 14.635 13.760 14.635 13.760 13.950 13.805 13.950 13.805 13.660 ;
      RECT 14.215 13.660 15.030 13.950 ;
      POLYGON 15.395 13.660 15.395 13.950 15.440 13.950 15.440 14.635 15.640 14.635 15.640 13.950 15.685 13.950 15.685 13.660 ;
      RECT 16.095 13.660 16.910 13.950 ;
      POLYGON 17.275 13.660 17.275 13.950 17.320 13.950 17.320 14.635 17.520 14.635 17.520 13.950 17.565 13.950 17.565 13.660 ;
      RECT 17.975 13.660 18.790 13.950 ;
      POLYGON 19.155 13.660 19.155 13.950 19.200 13.950 19.200 14.635 19.400 14.635 19.400 13.950 19.445 13.950 19.445 13.660 ;
      RECT 3.770 14.225 3.970 19.020 ;
      RECT 4.600 14.225 4.800 16.185 ;
      RECT 6.130 14.235 6.330 19.020 ;
      RECT 7.790 14.235 7.990 19.020 ;
      RECT 9.320 14.375 9.520 19.020 ;
      RECT 10.850 14.375 11.050 19.020 ;
      RECT 12.380 14.375 12.580 19.020 ;
      RECT 14.260 14.375 14.460 19.020 ;
      RECT 16.140 14.375 16.340 19.020 ;
      RECT 18.020 14.375 18.220 19.020 ;
      RECT 2.600 19.020 20.760 19.540 ;
      RECT 0.800 20.820 22.560 21.340 ;
    LAYER Metal2 ;
      POLYGON 1.100 2.500 1.100 3.020 22.040 3.020 22.040 20.820 0.100 20.820 0.100 21.340 23.260 21.340 23.260 20.820 22.560 20.820 22.560 3.020 23.260 3.020 23.260 2.500 ;
      POLYGON 4.555 6.055 4.555 6.345 4.600 6.345 4.600 6.710 4.555 6.710 4.555 7.000 4.845 7.000 4.845 6.710 4.800 6.710 4.800 6.345 4.845 6.345 4.845 6.055 ;
      POLYGON 5.385 6.055 5.385 6.345 5.430 6.345 5.430 9.510 5.385 9.510 5.385 9.800 5.430 9.800 5.430 13.660 5.385 13.660 5.385 13.950 5.675 13.950 5.675 13.660 5.630 13.660 5.630 9.800 5.675 9.800 5.675 9.510 5.630 9.510 5.630 6.345 5.675 6.345 5.675 6.055 ;
      POLYGON 6.215 6.055 6.215 6.345 6.260 6.345 6.260 7.410 6.215 7.410 6.215 7.700 6.505 7.700 6.505 7.410 6.460 7.410 6.460 6.345 6.505 6.345 6.505 6.055 ;
      POLYGON 6.915 6.055 6.915 6.345 6.960 6.345 6.960 8.810 6.915 8.810 6.915 9.100 7.205 9.100 7.205 8.810 7.160 8.810 7.160 6.345 7.205 6.345 7.205 6.055 ;
      POLYGON 7.745 6.055 7.745 6.345 7.790 6.345 7.790 8.110 7.745 8.110 7.745 8.400 8.035 8.400 8.035 8.110 7.990 8.110 7.990 6.345 8.035 6.345 8.035 6.055 ;
      POLYGON 8.575 6.055 8.575 6.345 8.620 6.345 8.620 10.210 8.575 10.210 8.575 10.500 8.865 10.500 8.865 10.210 8.820 10.210 8.820 6.345 8.865 6.345 8.865 6.055 ;
      POLYGON 9.275 6.055 9.275 6.345 9.320 6.345 9.320 9.510 9.275 9.510 9.275 9.800 9.320 9.800 9.320 13.660 9.275 13.660 9.275 13.950 9.565 13.950 9.565 13.660 9.520 13.660 9.520 9.800 9.565 9.800 9.565 9.510 9.520 9.510 9.520 6.345 9.565 6.345 9.565 6.055 ;
      POLYGON 10.105 6.055 10.105 6.345 10.150 6.345 10.150 10.910 10.105 10.910 10.105 11.200 10.150 11.200 10.150 13.660 10.105 13.660 10.105 13.950 10.395 13.950 10.395 13.660 10.350 13.660 10.350 11.200 10.395 11.200 10.395 10.910 10.350 10.910 10.350 6.345 10.395 6.345 10.395 6.055 ;
      POLYGON 10.805 6.055 10.805 6.345 10.850 6.345 10.850 10.210 10.805 10.210 10.805 10.500 10.850 10.500 10.850 13.660 10.805 13.660 10.805 13.950 11.095 13.950 11.095 13.660 11.050 13.660 11.050 10.500 11.095 10.500 11.095 10.210 11.050 10.210 11.050 6.345 11.095 6.345 11.095 6.055 ;
      POLYGON 11.635 6.055 11.635 6.345 11.680 6.345 11.680 11.610 11.635 11.610 11.635 11.900 11.680 11.900 11.680 13.660 11.635 13.660 11.635 13.950 11.925 13.950 11.925 13.660 11.880 13.660 11.880 11.900 11.925 11.900 11.925 11.610 11.880 11.610 11.880 6.345 11.925 6.345 11.925 6.055 ;
      POLYGON 12.335 6.055 12.335 6.345 12.380 6.345 12.380 10.910 12.335 10.910 12.335 11.200 12.380 11.200 12.380 13.660 12.335 13.660 12.335 13.950 12.625 13.950 12.625 13.660 12.580 13.660 12.580 11.200 12.625 11.200 12.625 10.910 12.580 10.910 12.580 6.345 12.625 6.345 12.625 6.055 ;
      POLYGON 13.515 6.055 13.515 6.345 13.560 6.345 13.560 12.310 13.515 12.310 13.515 12.600 13.560 12.600 13.560 13.660 13.515 13.660 13.515 13.950 13.805 13.950 13.805 13.660 13.760 13.660 13.760 12.600 13.805 12.600 13.805 12.310 13.760 12.310 13.760 6.345 13.805 6.345 13.805 6.055 ;
      POLYGON 14.215 6.055 14.215 6.345 14.260 6.345 14.260 12.310 14.215 12.310 14.215 12.600 14.260 12.600 14.260 13.660 14.215 13.660 14.215 13.950 14.505 13.950 14.505 13.660 14.460 13.660 14.460 12.600 14.505 12.600 14.505 12.310 14.460 12.310 14.460 6.345 14.505 6.345 14.505 6.055 ;
      POLYGON 15.395 6.055 15.395 6.345 15.440 6.345 15.440 8.810 15.395 8.810 15.395 9.100 15.440 9.100 15.440 13.660 15.395 13.660 15.395 13.950 15.685 13.950 15.685 13.660 15.640 13.660 15.640 9.100 15.685 9.100 15.685 8.810 15.640 8.810 15.640 6.345 15.685 6.345 15.685 6.055 ;
      POLYGON 16.095 6.055 16.095 6.345 16.140 6.345 16.140 11.610 16.095 11.610 16.095 11.900 16.140 11.900 16.140 13.660 16.095 13.660 16.095 13.950 16.385 13.950 16.385 13.660 16.340 13.660 16.340 11.900 16.385 11.900 16.385 11.610 16.340 11.610 16.340 6.345 16.385 6.345 16.385 6.055 ;
      POLYGON 17.275 6.055 17.275 6.345 17.320 6.345 17.320 13.010 17.275 13.010 17.275 13.300 17.320 13.300 17.320 13.660 17.275 13.660 17.275 13.950 17.565 13.950 17.565 13.660 17.520 13.660 17.520 13.300 17.565 13.300 17.565 13.010 17.520 13.010 17.520 6.345 17.565 6.345 17.565 6.055 ;
      POLYGON 17.975 6.055 17.975 6.345 18.020 6.345 18.020 13.010 17.975 13.010 17.975 13.300 18.020 13.300 18.020 13.660 17.975 13.660 17.975 13.950 18.265 13.950 18.265 13.660 18.220 13.660 18.220 13.300 18.265 13.300 18.265 13.010 18.220 13.010 18.220 6.345 18.265 6.345 18.265 6.055 ;
      POLYGON 19.155 6.055 19.155 6.345 19.200 6.345 19.200 7.410 19.155 7.410 19.155 7.700 19.200 7.700 19.200 13.660 19.155 13.660 19.155 13.950 19.445 13.950 19.445 13.660 19.400 13.660 19.400 7.700 19.445 7.700 19.445 7.410 19.400 7.410 19.400 6.345 19.445 6.345 19.445 6.055 ;
      POLYGON 3.725 6.710 3.725 7.000 3.770 7.000 3.770 13.660 3.725 13.660 3.725 13.950 4.015 13.950 4.015 13.660 3.970 13.660 3.970 7.000 4.015 7.000 4.015 6.710 ;
      POLYGON 4.555 7.410 4.555 7.700 4.600 7.700 4.600 13.660 4.555 13.660 4.555 13.950 4.845 13.950 4.845 13.660 4.800 13.660 4.800 7.700 4.845 7.700 4.845 7.410 ;
      POLYGON 6.085 8.110 6.085 8.400 6.130 8.400 6.130 13.660 6.085 13.660 6.085 13.950 6.375 13.950 6.375 13.660 6.330 13.660 6.330 8.400 6.375 8.400 6.375 8.110 ;
      POLYGON 7.745 8.810 7.745 9.100 7.790 9.100 7.790 13.660 7.745 13.660 7.745 13.950 8.035 13.950 8.035 13.660 7.990 13.660 7.990 9.100 8.035 9.100 8.035 8.810 ;
      POLYGON 2.715 9.095 2.715 9.240 2.600 9.240 2.600 19.020 3.120 19.020 3.120 9.240 3.005 9.240 3.005 9.095 ;
      POLYGON 6.915 10.210 6.915 10.500 6.960 10.500 6.960 13.660 6.915 13.660 6.915 13.950 7.205 13.950 7.205 13.660 7.160 13.660 7.160 10.500 7.205 10.500 7.205 10.210 ;
      RECT 3.860 19.020 20.760 19.540 ;
    LAYER Metal3 ;
      POLYGON 3.725 6.710 3.725 6.755 1.100 6.755 1.100 6.955 3.725 6.955 3.725 7.000 4.015 7.000 4.015 6.955 4.555 6.955 4.555 7.000 4.845 7.000 4.845 6.710 4.555 6.710 4.555 6.755 4.015 6.755 4.015 6.710 ;
      POLYGON 4.555 7.410 4.555 7.700 4.845 7.700 4.845 7.655 6.215 7.655 6.215 7.700 6.505 7.700 6.505 7.655 19.155 7.655 19.155 7.700 19.445 7.700 19.445 7.410 19.155 7.410 19.155 7.455 6.505 7.455 6.505 7.410 6.215 7.410 6.215 7.455 4.845 7.455 4.845 7.410 ;
      POLYGON 6.085 8.110 6.085 8.155 1.100 8.155 1.100 8.355 6.085 8.355 6.085 8.400 6.375 8.400 6.375 8.355 7.745 8.355 7.745 8.400 8.035 8.400 8.035 8.110 7.745 8.110 7.745 8.155 6.375 8.155 6.375 8.110 ;
      POLYGON 6.915 8.810 6.915 9.100 7.205 9.100 7.205 9.055 7.745 9.055 7.745 9.100 8.035 9.100 8.035 9.055 15.395 9.055 15.395 9.100 15.685 9.100 15.685 8.810 15.395 8.810 15.395 8.855 8.035 8.855 8.035 8.810 7.745 8.810 7.745 8.855 7.205 8.855 7.205 8.810 ;
      POLYGON 5.385 9.510 5.385 9.800 5.675 9.800 5.675 9.755 9.275 9.755 9.275 9.800 9.565 9.800 9.565 9.510 9.275 9.510 9.275 9.555 5.675 9.555 5.675 9.510 ;
      POLYGON 6.915 10.210 6.915 10.500 7.205 10.500 7.205 10.455 8.575 10.455 8.575 10.500 8.865 10.500 8.865 10.455 10.805 10.455 10.805 10.500 11.095 10.500 11.095 10.210 10.805 10.210 10.805 10.255 8.865 10.255 8.865 10.210 8.575 10.210 8.575 10.255 7.205 10.255 7.205 10.210 ;
      POLYGON 10.105 10.910 10.105 11.200 10.395 11.200 10.395 11.155 12.335 11.155 12.335 11.200 12.625 11.200 12.625 11.155 22.260 11.155 22.260 10.955 12.625 10.955 12.625 10.910 12.335 10.910 12.335 10.955 10.395 10.955 10.395 10.910 ;
      POLYGON 11.635 11.610 11.635 11.900 11.925 11.900 11.925 11.855 16.095 11.855 16.095 11.900 16.385 11.900 16.385 11.855 22.260 11.855 22.260 11.655 16.385 11.655 16.385 11.610 16.095 11.610 16.095 11.655 11.925 11.655 11.925 11.610 ;
      POLYGON 13.515 12.310 13.515 12.600 13.805 12.600 13.805 12.555 14.215 12.555 14.215 12.600 14.505 12.600 14.505 12.310 14.215 12.310 14.215 12.355 13.805 12.355 13.805 12.310 ;
      POLYGON 17.275 13.010 17.275 13.300 17.565 13.300 17.565 13.255 17.975 13.255 17.975 13.300 18.265 13.300 18.265 13.010 17.975 13.010 17.975 13.055 17.565 13.055 17.565 13.010 ;
  END
END bp_nonoverlap

END LIBRARY
