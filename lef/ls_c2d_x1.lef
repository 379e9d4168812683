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
        RECT 0.605 1.115 0.775 1.785 ;
      LAYER met1 ;
        RECT 0.545 1.120 0.835 1.710 ;
        RECT 0.545 1.700 0.835 1.870 ;
        RECT 0.545 1.860 2.675 2.120 ;
        RECT 1.465 1.120 1.755 1.710 ;
        RECT 1.465 1.700 1.755 1.870 ;
        RECT 2.385 1.120 2.675 1.710 ;
        RECT 2.385 1.700 2.675 1.870 ;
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
        RECT 1.465 2.590 1.755 3.180 ;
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
    ANTENNADIFFAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 4.495 2.615 5.025 ;
        RECT 2.445 4.510 2.615 5.180 ;
      LAYER met1 ;
        RECT 2.385 4.465 2.675 5.055 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.260 1.235 0.930 ;
        RECT 1.065 0.415 1.235 0.945 ;
      LAYER met1 ;
        RECT 1.005 0.385 1.295 0.975 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.000 5.355 3.220 5.525 ;
        RECT 0.605 0.000 0.775 0.270 ;
        RECT 0.605 0.260 0.775 0.930 ;
        RECT 1.525 1.115 1.695 1.785 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.525 3.045 1.695 3.150 ;
        RECT 1.985 0.260 2.155 0.930 ;
        RECT 1.985 0.920 2.155 2.395 ;
        RECT 1.985 2.385 2.155 3.055 ;
        RECT 1.985 3.045 2.155 3.665 ;
        RECT 1.985 3.655 2.155 4.325 ;
        RECT 1.985 4.510 2.155 5.180 ;
        RECT 1.985 5.170 2.155 5.440 ;
        RECT 2.445 0.000 2.615 0.270 ;
        RECT 2.445 0.260 2.615 0.930 ;
        RECT 2.445 1.115 2.615 1.785 ;
  END
END ls_c2d_x1
END LIBRARY
