# Written by `python -m ember.views` from ember/cells/famir.py; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ember_famir_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ember_famir_1 0 0 ;
  SIZE 15.360 BY 3.360 ;
  SYMMETRY X Y ;
  SITE EmberSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.520 0.915 3.680 1.485 ;
        RECT 3.495 1.210 3.705 1.500 ;
        RECT 5.080 0.915 5.240 1.485 ;
        RECT 5.055 1.210 5.265 1.500 ;
        RECT 8.710 0.915 8.870 1.485 ;
        RECT 8.685 1.210 8.895 1.500 ;
        RECT 11.050 0.915 11.210 1.485 ;
        RECT 11.025 1.210 11.235 1.500 ;
        RECT 3.495 0.695 3.705 2.665 ;
      LAYER Metal2 ;
        RECT 3.455 1.255 11.275 1.455 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.560 0.465 2.720 1.035 ;
        RECT 2.535 0.760 2.745 1.050 ;
        RECT 5.860 0.465 6.020 1.035 ;
        RECT 5.835 0.760 6.045 1.050 ;
        RECT 7.930 0.470 8.090 1.040 ;
        RECT 7.930 0.905 8.090 0.910 ;
        RECT 7.905 0.760 8.115 1.050 ;
        RECT 10.270 0.470 10.430 1.040 ;
        RECT 10.270 0.905 10.430 0.910 ;
        RECT 10.245 0.760 10.455 1.050 ;
        RECT 2.535 0.695 2.745 2.665 ;
      LAYER Metal2 ;
        RECT 2.495 0.805 10.495 1.005 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.600 0.370 1.760 0.940 ;
        RECT 1.600 0.455 1.760 0.810 ;
        RECT 1.575 0.310 1.785 0.600 ;
        RECT 6.640 0.370 6.800 0.940 ;
        RECT 6.640 0.455 6.800 0.810 ;
        RECT 6.615 0.310 6.825 0.600 ;
        RECT 9.490 0.470 9.650 1.040 ;
        RECT 9.490 0.455 9.650 0.910 ;
        RECT 9.465 0.310 9.675 0.600 ;
        RECT 1.575 0.310 1.785 2.665 ;
      LAYER Metal2 ;
        RECT 1.535 0.355 9.715 0.555 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 0.310 0.410 0.880 ;
        RECT 0.250 2.365 0.410 2.935 ;
        RECT 0.250 0.880 0.410 2.365 ;
        RECT 0.135 0.310 0.410 2.935 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.800 0.310 14.960 0.880 ;
        RECT 14.800 2.465 14.960 3.035 ;
        RECT 14.800 0.880 14.960 2.465 ;
        RECT 14.800 0.310 15.225 3.035 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.230 15.360 3.490 ;
        RECT 1.030 2.415 1.190 2.985 ;
        RECT 1.030 2.415 1.190 3.360 ;
        RECT 5.470 2.465 5.630 3.035 ;
        RECT 5.470 2.465 5.630 3.360 ;
        RECT 7.030 2.465 7.190 3.035 ;
        RECT 7.030 2.465 7.190 3.360 ;
        RECT 8.320 2.415 8.480 2.985 ;
        RECT 8.320 2.415 8.480 3.360 ;
        RECT 11.440 2.395 11.600 2.965 ;
        RECT 11.440 2.395 11.600 3.360 ;
        RECT 12.730 2.445 12.890 3.015 ;
        RECT 12.730 2.445 12.890 3.360 ;
        RECT 14.020 2.465 14.180 3.035 ;
        RECT 14.020 2.465 14.180 3.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 15.360 0.130 ;
        RECT 1.030 0.305 1.190 0.875 ;
        RECT 1.030 0.000 1.190 0.875 ;
        RECT 5.470 0.305 5.630 0.875 ;
        RECT 5.470 0.000 5.630 0.875 ;
        RECT 7.030 0.305 7.190 0.875 ;
        RECT 7.030 0.000 7.190 0.875 ;
        RECT 8.320 0.305 8.480 0.875 ;
        RECT 8.320 0.000 8.480 0.875 ;
        RECT 11.440 0.305 11.600 0.875 ;
        RECT 11.440 0.000 11.600 0.875 ;
        RECT 12.730 0.305 12.890 0.875 ;
        RECT 12.730 0.000 12.890 0.875 ;
        RECT 14.020 0.305 14.180 0.875 ;
        RECT 14.020 0.000 14.180 0.875 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.640 1.890 0.800 2.460 ;
      RECT 0.640 2.330 0.800 2.905 ;
      RECT 0.615 2.760 0.825 3.050 ;
      RECT 3.910 0.310 4.070 0.880 ;
      RECT 3.910 0.880 4.070 2.905 ;
      RECT 3.885 2.760 4.095 3.050 ;
      RECT 3.910 2.465 4.070 3.035 ;
      RECT 3.910 2.465 4.070 2.905 ;
      RECT 4.300 1.915 4.460 2.485 ;
      RECT 4.275 2.210 4.485 2.500 ;
      RECT 9.880 0.310 10.040 0.880 ;
      RECT 9.880 0.880 10.040 2.355 ;
      RECT 9.855 2.210 10.065 2.500 ;
      RECT 9.880 2.465 10.040 3.035 ;
      RECT 9.880 2.355 10.040 2.465 ;
      RECT 11.830 1.690 11.990 2.260 ;
      RECT 11.830 2.130 11.990 2.355 ;
      RECT 11.805 2.210 12.015 2.500 ;
      RECT 4.690 0.310 4.850 0.880 ;
      RECT 4.690 0.880 4.850 1.805 ;
      RECT 4.665 1.660 4.875 1.950 ;
      RECT 6.250 0.310 6.410 0.880 ;
      RECT 6.250 0.880 6.410 1.805 ;
      RECT 6.225 1.660 6.435 1.950 ;
      RECT 4.690 2.465 4.850 3.035 ;
      RECT 4.690 2.465 4.850 2.905 ;
      RECT 4.665 2.760 4.875 3.050 ;
      RECT 6.250 2.465 6.410 3.035 ;
      RECT 6.250 2.465 6.410 2.905 ;
      RECT 6.225 2.760 6.435 3.050 ;
      RECT 7.540 0.310 7.700 0.880 ;
      RECT 7.540 0.880 7.700 1.805 ;
      RECT 7.515 1.660 7.725 1.950 ;
      RECT 9.100 0.310 9.260 0.880 ;
      RECT 9.100 0.880 9.260 1.805 ;
      RECT 9.075 1.660 9.285 1.950 ;
      RECT 7.540 2.365 7.700 2.935 ;
      RECT 7.540 2.365 7.700 2.905 ;
      RECT 7.515 2.760 7.725 3.050 ;
      RECT 9.100 2.465 9.260 3.035 ;
      RECT 9.100 2.465 9.260 2.905 ;
      RECT 9.075 2.760 9.285 3.050 ;
      RECT 12.220 0.310 12.380 0.880 ;
      RECT 12.220 0.455 12.380 0.880 ;
      RECT 12.195 0.310 12.405 0.600 ;
      RECT 12.220 2.395 12.380 2.965 ;
      RECT 12.220 0.455 12.380 2.395 ;
      RECT 13.120 0.370 13.280 0.940 ;
      RECT 13.120 0.455 13.280 0.810 ;
      RECT 13.095 0.310 13.305 0.600 ;
      RECT 13.510 0.310 13.670 0.880 ;
      RECT 13.510 0.880 13.670 0.905 ;
      RECT 13.485 0.760 13.695 1.050 ;
      RECT 13.510 2.445 13.670 3.015 ;
      RECT 13.510 0.905 13.670 2.445 ;
      RECT 14.410 0.465 14.570 1.035 ;
      RECT 14.385 0.760 14.595 1.050 ;
    LAYER Metal2 ;
      RECT 0.575 2.805 4.135 3.005 ;
      RECT 4.235 2.255 12.055 2.455 ;
      RECT 4.625 1.705 6.475 1.905 ;
      RECT 4.625 2.805 6.475 3.005 ;
      RECT 7.475 1.705 9.325 1.905 ;
      RECT 7.475 2.805 9.325 3.005 ;
      RECT 12.155 0.355 13.345 0.555 ;
      RECT 13.445 0.805 14.635 1.005 ;
  END
END ember_famir_1

END LIBRARY
