# Written by `python -m ember.views` from ember/cells/fadb.py; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ember_fadb_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ember_fadb_1 0 0 ;
  SIZE 13.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE EmberSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 2.465 2.480 3.035 ;
        RECT 2.320 2.455 2.480 2.465 ;
        RECT 2.295 2.310 2.505 2.600 ;
        RECT 4.480 0.310 4.640 0.880 ;
        RECT 4.480 0.880 4.640 2.455 ;
        RECT 4.455 2.310 4.665 2.600 ;
        RECT 4.480 2.365 4.640 2.935 ;
        RECT 4.480 2.365 4.640 2.455 ;
        RECT 5.650 1.890 5.810 2.460 ;
        RECT 5.650 2.330 5.810 2.455 ;
        RECT 5.625 2.310 5.835 2.600 ;
        RECT 7.300 1.990 7.460 2.560 ;
        RECT 7.300 2.430 7.460 2.455 ;
        RECT 7.275 2.310 7.485 2.600 ;
        RECT 4.455 0.310 4.665 2.935 ;
      LAYER Metal2 ;
        RECT 2.255 2.355 7.525 2.555 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.870 1.890 5.030 2.460 ;
        RECT 4.870 2.330 5.030 2.905 ;
        RECT 4.845 2.760 5.055 3.050 ;
        RECT 6.400 0.310 6.560 0.880 ;
        RECT 6.400 0.880 6.560 2.905 ;
        RECT 6.375 2.760 6.585 3.050 ;
        RECT 6.400 2.465 6.560 3.035 ;
        RECT 6.400 2.465 6.560 2.905 ;
        RECT 8.080 1.990 8.240 2.560 ;
        RECT 8.080 2.430 8.240 2.905 ;
        RECT 8.055 2.760 8.265 3.050 ;
        RECT 6.375 0.310 6.585 3.035 ;
      LAYER Metal2 ;
        RECT 4.805 2.805 8.305 3.005 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 0.310 2.480 0.880 ;
        RECT 2.320 0.455 2.480 0.880 ;
        RECT 2.295 0.310 2.505 0.600 ;
        RECT 3.880 2.465 4.040 3.035 ;
        RECT 3.880 0.455 4.040 2.465 ;
        RECT 3.855 0.310 4.065 0.600 ;
        RECT 9.370 0.370 9.530 0.940 ;
        RECT 9.370 0.455 9.530 0.810 ;
        RECT 9.345 0.310 9.555 0.600 ;
        RECT 10.720 0.310 10.880 0.880 ;
        RECT 10.720 0.455 10.880 0.880 ;
        RECT 10.695 0.310 10.905 0.600 ;
        RECT 10.720 2.415 10.880 2.985 ;
        RECT 10.720 0.455 10.880 2.415 ;
        RECT 10.695 0.310 10.905 2.985 ;
      LAYER Metal2 ;
        RECT 2.255 0.355 10.945 0.555 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.790 0.335 12.950 0.935 ;
        RECT 12.790 2.310 12.950 2.910 ;
        RECT 12.790 0.935 12.950 2.310 ;
        RECT 12.790 0.335 13.305 2.910 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 0.335 0.410 0.935 ;
        RECT 0.250 2.310 0.410 2.910 ;
        RECT 0.250 0.935 0.410 2.310 ;
        RECT 0.135 0.335 0.410 2.910 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.230 13.440 3.490 ;
        RECT 6.910 2.415 7.070 2.985 ;
        RECT 6.910 2.415 7.070 3.360 ;
        RECT 1.030 2.465 1.190 3.035 ;
        RECT 1.030 2.465 1.190 3.360 ;
        RECT 12.010 2.370 12.170 2.940 ;
        RECT 12.010 2.370 12.170 3.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 13.440 0.130 ;
        RECT 8.470 0.305 8.630 0.875 ;
        RECT 8.470 0.000 8.630 0.875 ;
        RECT 1.030 0.405 1.190 0.975 ;
        RECT 1.030 0.000 1.190 0.975 ;
        RECT 12.010 0.400 12.170 0.970 ;
        RECT 12.010 0.000 12.170 0.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.710 1.465 2.870 2.035 ;
      RECT 2.685 1.760 2.895 2.050 ;
      RECT 5.260 2.465 5.420 3.035 ;
      RECT 5.260 1.905 5.420 2.465 ;
      RECT 5.235 1.760 5.445 2.050 ;
      RECT 6.910 0.360 7.070 0.930 ;
      RECT 6.910 0.930 7.070 1.905 ;
      RECT 6.885 1.760 7.095 2.050 ;
      RECT 8.980 2.465 9.140 3.035 ;
      RECT 8.980 1.905 9.140 2.465 ;
      RECT 8.955 1.760 9.165 2.050 ;
      RECT 10.150 2.300 10.310 2.870 ;
      RECT 10.150 1.905 10.310 2.430 ;
      RECT 10.125 1.760 10.335 2.050 ;
      RECT 3.100 0.310 3.260 0.880 ;
      RECT 3.100 0.880 3.260 2.905 ;
      RECT 3.075 2.760 3.285 3.050 ;
      RECT 3.100 2.465 3.260 3.035 ;
      RECT 3.100 2.465 3.260 2.905 ;
      RECT 1.420 1.500 1.580 2.070 ;
      RECT 1.420 1.940 1.580 2.905 ;
      RECT 1.395 2.760 1.605 3.050 ;
      RECT 3.490 0.765 3.650 1.335 ;
      RECT 3.465 1.060 3.675 1.350 ;
      RECT 5.260 0.310 5.420 0.880 ;
      RECT 5.260 0.880 5.420 1.205 ;
      RECT 5.235 1.060 5.445 1.350 ;
      RECT 8.470 2.415 8.630 2.985 ;
      RECT 8.470 1.205 8.630 2.415 ;
      RECT 8.445 1.060 8.655 1.350 ;
      RECT 8.980 0.310 9.140 0.880 ;
      RECT 8.980 0.880 9.140 1.205 ;
      RECT 8.955 1.060 9.165 1.350 ;
      RECT 10.150 0.370 10.310 0.940 ;
      RECT 10.150 0.810 10.310 1.205 ;
      RECT 10.125 1.060 10.335 1.350 ;
      RECT 9.760 0.310 9.920 0.880 ;
      RECT 9.760 0.880 9.920 2.905 ;
      RECT 9.735 2.760 9.945 3.050 ;
      RECT 9.760 2.465 9.920 3.035 ;
      RECT 9.760 2.465 9.920 2.905 ;
      RECT 11.620 1.500 11.780 2.070 ;
      RECT 11.620 1.940 11.780 2.905 ;
      RECT 11.595 2.760 11.805 3.050 ;
      RECT 0.640 0.760 0.800 1.330 ;
      RECT 0.640 0.455 0.800 1.200 ;
      RECT 0.615 0.310 0.825 0.600 ;
      RECT 1.810 0.410 1.970 0.980 ;
      RECT 1.810 0.455 1.970 0.980 ;
      RECT 1.785 0.310 1.995 0.600 ;
      RECT 1.810 2.465 1.970 3.035 ;
      RECT 1.810 0.455 1.970 2.465 ;
      RECT 11.230 0.405 11.390 0.975 ;
      RECT 11.230 0.455 11.390 0.975 ;
      RECT 11.205 0.310 11.415 0.600 ;
      RECT 11.230 2.370 11.390 2.940 ;
      RECT 11.230 0.455 11.390 2.370 ;
      RECT 12.400 0.760 12.560 1.330 ;
      RECT 12.400 0.455 12.560 1.200 ;
      RECT 12.375 0.310 12.585 0.600 ;
    LAYER Metal2 ;
      RECT 2.645 1.805 10.375 2.005 ;
      RECT 3.425 1.105 10.375 1.305 ;
      RECT 0.575 0.355 2.035 0.555 ;
      RECT 1.355 2.805 3.325 3.005 ;
      RECT 9.695 2.805 11.845 3.005 ;
      RECT 11.165 0.355 12.625 0.555 ;
  END
END ember_fadb_1

END LIBRARY
