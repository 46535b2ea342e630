# Made by: python -m bridgepads.lef bp_level_down
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO bp_level_down
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN bp_level_down 0.000 0.000 ;
  SIZE 15.260 BY 21.640 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.160 8.595 1.260 8.795 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.160 9.995 15.260 10.195 ;
    END
  END y
  PIN vddio
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.260 21.120 1.260 21.640 ;
    END
  END vddio
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.760 18.300 4.020 18.820 ;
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
      RECT 0.960 0.700 7.960 1.220 ;
      RECT 0.960 1.220 1.480 8.260 ;
      RECT 7.440 1.220 7.960 8.260 ;
      RECT 2.760 2.500 6.160 3.020 ;
      RECT 2.760 3.020 3.280 6.460 ;
      RECT 3.930 3.020 4.130 5.250 ;
      RECT 5.640 3.020 6.160 6.460 ;
      POLYGON 4.760 3.910 4.760 5.555 4.715 5.555 4.715 5.845 5.005 5.845 5.005 5.555 4.960 5.555 4.960 3.910 ;
      RECT 3.885 5.555 4.525 5.845 ;
      RECT 2.760 6.460 6.160 6.980 ;
      RECT 10.660 6.895 14.660 8.015 ;
      POLYGON 11.610 8.235 11.610 9.250 11.570 9.250 11.570 9.540 11.610 9.540 11.610 10.865 11.820 10.865 11.820 9.540 11.860 9.540 11.860 9.250 11.820 9.250 11.820 8.235 ;
      POLYGON 12.120 8.235 12.120 9.950 12.080 9.950 12.080 10.240 12.120 10.240 12.120 10.865 12.330 10.865 12.330 10.240 12.370 10.240 12.370 9.950 12.330 9.950 12.330 9.685 13.140 9.685 13.140 10.165 13.165 10.165 13.165 10.865 13.325 10.865 13.325 10.165 13.350 10.165 13.350 8.940 13.325 8.940 13.325 8.235 13.165 8.235 13.165 8.940 13.140 8.940 13.140 9.425 12.330 9.425 12.330 8.235 ;
      RECT 0.960 8.260 7.960 8.780 ;
      RECT 0.960 10.020 7.960 10.540 ;
      RECT 0.960 10.540 1.480 20.100 ;
      RECT 7.440 10.540 7.960 20.100 ;
      RECT 10.660 11.085 14.660 12.205 ;
      RECT 2.760 11.820 6.160 12.340 ;
      RECT 2.760 12.340 3.280 18.300 ;
      RECT 5.640 12.340 6.160 18.300 ;
      RECT 3.885 12.940 4.525 13.230 ;
      POLYGON 4.715 12.940 4.715 13.230 4.760 13.230 4.760 17.315 4.960 17.315 4.960 13.230 5.005 13.230 5.005 12.940 ;
      RECT 3.930 13.535 4.130 18.300 ;
      RECT 2.760 18.300 6.160 18.820 ;
      RECT 0.960 20.100 7.960 20.620 ;
    LAYER Metal2 ;
      POLYGON 1.260 2.500 1.260 3.020 10.800 3.020 10.800 7.455 10.915 7.455 10.915 7.600 11.205 7.600 11.205 7.455 11.320 7.455 11.320 3.020 15.160 3.020 15.160 2.500 ;
      POLYGON 0.260 3.020 0.260 20.620 15.160 20.620 15.160 20.100 0.780 20.100 0.780 3.020 ;
      POLYGON 3.885 5.555 3.885 5.845 3.930 5.845 3.930 8.550 3.885 8.550 3.885 8.840 3.930 8.840 3.930 12.940 3.885 12.940 3.885 13.230 4.175 13.230 4.175 12.940 4.130 12.940 4.130 8.840 4.175 8.840 4.175 8.550 4.130 8.550 4.130 5.845 4.175 5.845 4.175 5.555 ;
      POLYGON 4.715 5.555 4.715 5.845 4.760 5.845 4.760 9.250 4.715 9.250 4.715 9.540 4.760 9.540 4.760 12.940 4.715 12.940 4.715 13.230 5.005 13.230 5.005 12.940 4.960 12.940 4.960 9.540 5.005 9.540 5.005 9.250 4.960 9.250 4.960 5.845 5.005 5.845 5.005 5.555 ;
      POLYGON 2.875 8.375 2.875 8.520 2.760 8.520 2.760 18.300 3.280 18.300 3.280 8.520 3.165 8.520 3.165 8.375 ;
      RECT 11.570 9.095 11.860 9.695 ;
      RECT 12.080 9.795 12.370 10.395 ;
      POLYGON 10.915 11.500 10.915 11.645 10.800 11.645 10.800 18.300 4.020 18.300 4.020 18.820 15.160 18.820 15.160 18.300 11.320 18.300 11.320 11.645 11.205 11.645 11.205 11.500 ;
      RECT 1.260 21.120 2.260 21.640 ;
    LAYER Metal3 ;
      POLYGON 3.885 8.550 3.885 8.595 1.260 8.595 1.260 8.795 3.885 8.795 3.885 8.840 4.175 8.840 4.175 8.550 ;
      POLYGON 4.715 9.250 4.715 9.540 5.005 9.540 5.005 9.495 11.570 9.495 11.570 9.540 11.860 9.540 11.860 9.250 11.570 9.250 11.570 9.295 5.005 9.295 5.005 9.250 ;
      POLYGON 12.080 9.950 12.080 10.240 12.370 10.240 12.370 10.195 14.160 10.195 14.160 9.995 12.370 9.995 12.370 9.950 ;
  END
END bp_level_down

END LIBRARY
