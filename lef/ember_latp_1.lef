# Written by `python -m ember.views` from ember/cells/latp.py; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ember_latp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ember_latp_1 0 0 ;
  SIZE 8.160 BY 3.360 ;
  SYMMETRY X Y ;
  SITE EmberSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.695 1.785 2.665 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.855 0.695 7.065 2.665 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 0.355 0.410 0.955 ;
        RECT 0.250 2.030 0.410 2.970 ;
        RECT 0.250 0.955 0.410 2.030 ;
        RECT 0.135 0.355 0.410 2.970 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.230 8.160 3.490 ;
        RECT 1.030 2.090 1.190 3.030 ;
        RECT 1.030 2.090 1.190 3.360 ;
        RECT 4.330 2.465 4.490 3.035 ;
        RECT 4.330 2.465 4.490 3.360 ;
        RECT 6.400 2.315 6.560 2.885 ;
        RECT 6.400 2.315 6.560 3.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 8.160 0.130 ;
        RECT 1.030 0.350 1.190 0.950 ;
        RECT 1.030 0.000 1.190 0.950 ;
        RECT 4.330 0.305 4.490 0.875 ;
        RECT 4.330 0.000 4.490 0.875 ;
        RECT 6.400 0.355 6.560 0.925 ;
        RECT 6.400 0.000 6.560 0.925 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.640 0.880 0.800 1.450 ;
      RECT 0.640 0.905 0.800 1.320 ;
      RECT 0.615 0.760 0.825 1.050 ;
      RECT 2.770 0.310 2.930 0.880 ;
      RECT 2.770 0.880 2.930 0.905 ;
      RECT 2.745 0.760 2.955 1.050 ;
      RECT 2.770 2.465 2.930 3.035 ;
      RECT 2.770 0.905 2.930 2.465 ;
      RECT 4.720 0.465 4.880 1.035 ;
      RECT 4.695 0.760 4.905 1.050 ;
      RECT 2.380 0.880 2.540 1.450 ;
      RECT 2.380 1.320 2.540 1.355 ;
      RECT 2.355 1.210 2.565 1.500 ;
      RECT 3.160 1.710 3.320 2.280 ;
      RECT 3.160 1.840 3.320 1.855 ;
      RECT 3.135 1.710 3.345 2.000 ;
      RECT 5.620 0.360 5.780 0.930 ;
      RECT 5.620 0.930 5.780 1.355 ;
      RECT 5.595 1.210 5.805 1.500 ;
      RECT 5.620 2.315 5.780 2.885 ;
      RECT 5.620 1.855 5.780 2.315 ;
      RECT 5.595 1.710 5.805 2.000 ;
      RECT 5.620 1.355 5.780 1.855 ;
      RECT 2.380 1.710 2.540 2.280 ;
      RECT 2.380 1.840 2.540 2.905 ;
      RECT 2.355 2.760 2.565 3.050 ;
      RECT 3.160 0.880 3.320 1.450 ;
      RECT 3.160 0.455 3.320 1.320 ;
      RECT 3.135 0.310 3.345 0.600 ;
      RECT 6.010 0.470 6.170 1.040 ;
      RECT 6.010 0.455 6.170 0.910 ;
      RECT 5.985 0.310 6.195 0.600 ;
      RECT 7.270 0.360 7.430 0.930 ;
      RECT 7.270 0.455 7.430 0.930 ;
      RECT 7.245 0.310 7.455 0.600 ;
      RECT 7.270 2.315 7.430 2.885 ;
      RECT 7.270 2.315 7.430 2.905 ;
      RECT 7.245 2.760 7.455 3.050 ;
      RECT 7.270 0.455 7.430 2.905 ;
      RECT 3.940 1.865 4.100 2.435 ;
      RECT 3.915 2.160 4.125 2.450 ;
      RECT 5.110 0.310 5.270 0.880 ;
      RECT 5.110 0.880 5.270 2.305 ;
      RECT 5.085 2.160 5.295 2.450 ;
      RECT 5.110 2.465 5.270 3.035 ;
      RECT 5.110 2.305 5.270 2.465 ;
    LAYER Metal2 ;
      RECT 0.575 0.805 4.945 1.005 ;
      RECT 2.315 1.255 5.845 1.455 ;
      RECT 3.095 1.755 5.845 1.955 ;
      RECT 2.315 2.805 7.495 3.005 ;
      RECT 3.095 0.355 7.495 0.555 ;
      RECT 3.875 2.205 5.335 2.405 ;
  END
END ember_latp_1

END LIBRARY
