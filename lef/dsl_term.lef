VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_term
  CLASS CORE ;
  FOREIGN dsl_term ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.260 1.695 0.930 ;
        RECT 1.525 0.510 1.695 2.080 ;
        RECT 1.620 1.910 2.290 2.080 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 0.470 3.360 1.140 3.530 ;
        RECT 1.065 3.360 1.235 4.930 ;
        RECT 1.065 4.510 1.235 5.180 ;
    END
  END A_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
        RECT 0.000 5.200 2.760 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.015 ;
        RECT 0.000 4.425 2.760 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
        RECT 0.315 2.425 0.605 3.015 ;
        RECT 1.235 2.425 1.525 3.015 ;
        RECT 2.155 2.425 2.445 3.015 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 2.760 0.845 ;
        RECT 1.135 0.780 1.395 1.420 ;
        RECT 1.250 0.560 1.510 4.470 ;
        RECT 1.250 4.210 1.625 4.470 ;
        RECT 1.365 4.020 1.625 4.660 ;
    END
  END VREF
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 5.355 2.760 5.525 ;
        RECT 0.375 2.385 0.545 3.055 ;
        RECT 0.835 0.260 1.005 0.930 ;
        RECT 0.835 0.510 1.005 2.805 ;
        RECT 0.835 2.385 1.005 3.055 ;
        RECT 1.180 1.005 1.350 1.675 ;
        RECT 1.180 1.075 1.350 1.605 ;
        RECT 1.295 2.385 1.465 3.055 ;
        RECT 1.410 3.765 1.580 4.435 ;
        RECT 1.410 3.835 1.580 4.365 ;
        RECT 1.755 2.385 1.925 3.055 ;
        RECT 1.755 2.635 1.925 4.930 ;
        RECT 1.755 4.510 1.925 5.180 ;
        RECT 2.215 2.385 2.385 3.055 ;
      LAYER met1 ;
        RECT 1.120 1.045 1.410 1.635 ;
        RECT 1.135 0.780 1.395 1.420 ;
        RECT 1.350 3.805 1.640 4.395 ;
        RECT 1.365 4.020 1.625 4.660 ;
  END
END dsl_term
END LIBRARY
