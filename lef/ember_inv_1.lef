# Written by `python -m ember.views` from ember/cells/inv.py; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ember_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ember_inv_1 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE EmberSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.115 0.825 1.825 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.320 1.305 2.990 ;
        RECT 0.895 0.320 1.305 0.920 ;
        RECT 0.895 2.050 1.305 2.990 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.230 1.440 3.490 ;
        RECT 0.385 2.050 0.545 3.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 1.440 0.130 ;
        RECT 0.385 0.000 0.545 0.920 ;
    END
  END VSS
END ember_inv_1

END LIBRARY
