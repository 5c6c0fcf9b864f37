# Written by `python -m ember.views` from ember/cells/tap.py; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ember_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ember_tap 0 0 ;
  SIZE 0.960 BY 3.360 ;
  SYMMETRY X Y ;
  SITE EmberSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.230 0.960 3.490 ;
        RECT 0.400 1.950 0.560 3.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 0.960 0.130 ;
        RECT 0.400 0.000 0.560 0.975 ;
    END
  END VSS
END ember_tap

END LIBRARY
