VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ls_c2d_x1
  CLASS CORE ;
  FOREIGN ls_c2d_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.297000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.115 1.235 1.785 ;
        RECT 1.150 1.300 2.070 1.470 ;
        RECT 1.985 1.115 2.155 1.785 ;
      LAYER met1 ;
        RECT 1.005 1.120 1.295 1.710 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
        RECT 0.000 5.200 3.220 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.015 ;
        RECT 0.000 4.425 3.220 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
        RECT 1.465 2.260 1.755 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 3.220 0.845 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.312700 ;
    PORT
      LAYER li1 ;
        RECT 0.605 4.495 0.775 5.025 ;
        RECT 0.605 4.510 0.775 5.180 ;
      LAYER met1 ;
        RECT 0.545 4.465 0.835 5.055 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.312700 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.260 0.775 0.930 ;
        RECT 0.605 0.415 0.775 0.945 ;
      LAYER met1 ;
        RECT 0.545 0.385 0.835 0.975 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.000 5.355 3.220 5.525 ;
        RECT 1.065 3.655 1.235 4.325 ;
        RECT 1.150 3.970 2.530 4.140 ;
        RECT 1.525 0.000 1.695 0.270 ;
        RECT 1.525 0.260 1.695 0.930 ;
        RECT 1.525 2.290 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.525 4.510 1.695 5.180 ;
        RECT 1.525 5.170 1.695 5.440 ;
        RECT 2.445 0.260 2.615 0.930 ;
        RECT 2.445 0.920 2.615 2.395 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.445 3.045 2.615 4.325 ;
  END
END ls_c2d_x1
END LIBRARY
