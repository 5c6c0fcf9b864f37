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
        RECT 2.950 1.990 3.110 2.560 ;
        RECT 2.950 2.430 3.110 2.605 ;
        RECT 2.925 2.460 3.135 2.750 ;
        RECT 4.480 0.310 4.640 0.880 ;
        RECT 4.480 0.880 4.640 2.605 ;
        RECT 4.455 2.460 4.665 2.750 ;
        RECT 4.480 2.465 4.640 3.035 ;
        RECT 4.480 2.465 4.640 2.605 ;
        RECT 5.380 1.990 5.540 2.560 ;
        RECT 5.380 2.430 5.540 2.605 ;
        RECT 5.355 2.460 5.565 2.750 ;
        RECT 7.060 2.465 7.220 3.035 ;
        RECT 7.060 2.465 7.220 2.605 ;
        RECT 7.035 2.460 7.245 2.750 ;
        RECT 8.620 0.310 8.780 0.880 ;
        RECT 8.620 0.880 8.780 2.605 ;
        RECT 8.595 2.460 8.805 2.750 ;
        RECT 4.455 0.310 4.665 3.035 ;
      LAYER Metal2 ;
        RECT 2.885 2.505 8.845 2.705 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.560 0.310 2.720 0.880 ;
        RECT 2.560 0.455 2.720 0.880 ;
        RECT 2.535 0.310 2.745 0.600 ;
        RECT 2.560 2.415 2.720 2.985 ;
        RECT 2.560 0.455 2.720 2.415 ;
        RECT 3.730 0.370 3.890 0.940 ;
        RECT 3.730 0.455 3.890 0.810 ;
        RECT 3.705 0.310 3.915 0.600 ;
        RECT 6.160 0.370 6.320 0.940 ;
        RECT 6.160 0.455 6.320 0.810 ;
        RECT 6.135 0.310 6.345 0.600 ;
        RECT 2.535 0.310 2.745 2.985 ;
      LAYER Metal2 ;
        RECT 2.495 0.355 6.385 0.555 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.060 0.310 7.220 0.880 ;
        RECT 7.060 0.455 7.220 0.880 ;
        RECT 7.035 0.310 7.245 0.600 ;
        RECT 9.280 0.310 9.440 0.880 ;
        RECT 9.280 0.455 9.440 0.880 ;
        RECT 9.255 0.310 9.465 0.600 ;
        RECT 9.280 2.465 9.440 3.035 ;
        RECT 9.280 0.455 9.440 2.465 ;
        RECT 10.450 0.370 10.610 0.940 ;
        RECT 10.450 0.455 10.610 0.810 ;
        RECT 10.425 0.310 10.635 0.600 ;
        RECT 9.255 0.310 9.465 3.035 ;
      LAYER Metal2 ;
        RECT 6.995 0.355 10.675 0.555 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.910 0.405 13.070 0.975 ;
        RECT 12.910 2.410 13.070 3.010 ;
        RECT 12.910 0.975 13.070 2.410 ;
        RECT 12.910 0.405 13.305 3.010 ;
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
        RECT 4.990 2.415 5.150 2.985 ;
        RECT 4.990 2.415 5.150 3.360 ;
        RECT 1.030 2.465 1.190 3.035 ;
        RECT 1.030 2.465 1.190 3.360 ;
        RECT 12.130 2.370 12.290 2.940 ;
        RECT 12.130 2.370 12.290 3.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 13.440 0.130 ;
        RECT 6.550 0.305 6.710 0.875 ;
        RECT 6.550 0.000 6.710 0.875 ;
        RECT 1.030 0.305 1.190 0.875 ;
        RECT 1.030 0.000 1.190 0.875 ;
        RECT 12.130 0.350 12.290 0.920 ;
        RECT 12.130 0.000 12.290 0.920 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.340 0.310 3.500 0.880 ;
      RECT 3.340 0.880 3.500 1.205 ;
      RECT 3.315 1.060 3.525 1.350 ;
      RECT 6.550 2.415 6.710 2.985 ;
      RECT 6.550 1.205 6.710 2.415 ;
      RECT 6.525 1.060 6.735 1.350 ;
      RECT 8.230 0.765 8.390 1.335 ;
      RECT 8.205 1.060 8.415 1.350 ;
      RECT 9.670 0.370 9.830 0.940 ;
      RECT 9.670 0.810 9.830 1.205 ;
      RECT 9.645 1.060 9.855 1.350 ;
      RECT 10.840 0.310 11.000 0.880 ;
      RECT 10.840 0.880 11.000 1.205 ;
      RECT 10.815 1.060 11.025 1.350 ;
      RECT 3.340 2.465 3.500 3.035 ;
      RECT 3.340 1.705 3.500 2.465 ;
      RECT 3.315 1.560 3.525 1.850 ;
      RECT 4.990 0.310 5.150 0.880 ;
      RECT 4.990 0.880 5.150 1.705 ;
      RECT 4.965 1.560 5.175 1.850 ;
      RECT 7.450 1.265 7.610 1.835 ;
      RECT 7.425 1.560 7.635 1.850 ;
      RECT 9.670 2.200 9.830 2.770 ;
      RECT 9.670 1.705 9.830 2.330 ;
      RECT 9.645 1.560 9.855 1.850 ;
      RECT 10.840 2.465 11.000 3.035 ;
      RECT 10.840 1.705 11.000 2.465 ;
      RECT 10.815 1.560 11.025 1.850 ;
      RECT 7.840 0.310 8.000 0.880 ;
      RECT 7.840 0.880 8.000 2.155 ;
      RECT 7.815 2.010 8.025 2.300 ;
      RECT 7.840 2.465 8.000 3.035 ;
      RECT 7.840 2.155 8.000 2.465 ;
      RECT 1.420 1.500 1.580 2.070 ;
      RECT 1.420 1.940 1.580 2.155 ;
      RECT 1.395 2.010 1.605 2.300 ;
      RECT 10.060 0.310 10.220 0.880 ;
      RECT 10.060 0.880 10.220 2.155 ;
      RECT 10.035 2.010 10.245 2.300 ;
      RECT 10.060 2.465 10.220 3.035 ;
      RECT 10.060 2.155 10.220 2.465 ;
      RECT 11.740 1.700 11.900 2.270 ;
      RECT 11.740 2.140 11.900 2.155 ;
      RECT 11.715 2.010 11.925 2.300 ;
      RECT 0.640 0.760 0.800 1.330 ;
      RECT 0.640 0.455 0.800 1.200 ;
      RECT 0.615 0.310 0.825 0.600 ;
      RECT 1.810 0.310 1.970 0.880 ;
      RECT 1.810 0.455 1.970 0.880 ;
      RECT 1.785 0.310 1.995 0.600 ;
      RECT 1.810 2.465 1.970 3.035 ;
      RECT 1.810 0.455 1.970 2.465 ;
      RECT 11.350 0.355 11.510 0.925 ;
      RECT 11.350 0.455 11.510 0.925 ;
      RECT 11.325 0.310 11.535 0.600 ;
      RECT 11.350 2.370 11.510 2.940 ;
      RECT 11.350 0.455 11.510 2.370 ;
      RECT 12.520 0.560 12.680 1.130 ;
      RECT 12.520 0.455 12.680 1.000 ;
      RECT 12.495 0.310 12.705 0.600 ;
    LAYER Metal2 ;
      RECT 3.275 1.105 11.065 1.305 ;
      RECT 3.275 1.605 11.065 1.805 ;
      RECT 0.575 0.355 2.035 0.555 ;
      RECT 1.355 2.055 8.065 2.255 ;
      RECT 9.995 2.055 11.965 2.255 ;
      RECT 11.285 0.355 12.745 0.555 ;
  END
END ember_fadb_1

END LIBRARY
