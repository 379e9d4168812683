VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ls_c2d_x2
  CLASS CORE ;
  FOREIGN ls_c2d_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.385500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.115 0.775 1.785 ;
      LAYER met1 ;
        RECT 0.545 1.120 0.835 1.710 ;
        RECT 0.545 1.700 0.835 1.870 ;
        RECT 0.545 1.860 3.135 2.120 ;
        RECT 1.925 1.120 2.215 1.710 ;
        RECT 1.925 1.700 2.215 1.870 ;
        RECT 2.845 1.120 3.135 1.710 ;
        RECT 2.845 1.700 3.135 1.870 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.015 ;
        RECT 0.000 4.425 3.680 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
        RECT 0.545 2.260 0.835 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 3.680 0.845 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.182900 ;
    PORT
      LAYER li1 ;
        RECT 1.985 4.495 2.155 5.025 ;
        RECT 1.985 4.510 2.155 5.180 ;
      LAYER met1 ;
        RECT 1.925 4.465 2.215 5.055 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.182900 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.260 2.615 0.930 ;
        RECT 2.445 0.415 2.615 0.945 ;
      LAYER met1 ;
        RECT 2.385 0.385 2.675 0.975 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.000 5.355 3.680 5.525 ;
        RECT 0.605 0.000 0.775 0.270 ;
        RECT 0.605 0.260 0.775 0.930 ;
        RECT 0.605 2.290 0.775 2.395 ;
        RECT 0.605 2.385 0.775 3.055 ;
        RECT 0.605 3.655 0.775 4.325 ;
        RECT 1.065 0.260 1.235 0.930 ;
        RECT 1.065 0.920 1.235 2.395 ;
        RECT 1.065 2.385 1.235 3.055 ;
        RECT 1.065 3.045 1.235 4.290 ;
        RECT 1.525 3.655 1.695 4.325 ;
        RECT 1.525 4.510 1.695 5.180 ;
        RECT 1.525 5.170 1.695 5.440 ;
        RECT 1.985 0.000 2.155 0.270 ;
        RECT 1.985 0.260 2.155 0.930 ;
        RECT 1.985 1.115 2.155 1.785 ;
        RECT 1.985 1.700 2.155 3.740 ;
        RECT 1.985 1.710 2.155 1.775 ;
        RECT 2.445 3.655 2.615 4.325 ;
        RECT 2.445 4.510 2.615 5.180 ;
        RECT 2.445 5.170 2.615 5.440 ;
        RECT 2.905 0.000 3.075 0.270 ;
        RECT 2.905 0.260 3.075 0.930 ;
        RECT 2.905 1.115 3.075 1.785 ;
      LAYER met1 ;
        RECT 0.545 3.320 2.215 3.580 ;
        RECT 0.545 3.570 0.835 3.740 ;
        RECT 0.545 3.730 0.835 4.320 ;
        RECT 1.005 3.730 1.295 4.320 ;
        RECT 1.020 3.725 1.280 4.365 ;
        RECT 1.465 3.730 1.755 4.320 ;
        RECT 1.480 3.725 1.740 4.365 ;
        RECT 1.925 3.180 2.215 3.770 ;
        RECT 2.385 3.730 2.675 4.320 ;
        RECT 2.400 3.725 2.660 4.365 ;
      LAYER met2 ;
        RECT 1.020 3.725 1.280 4.365 ;
        RECT 1.020 3.960 2.660 4.150 ;
        RECT 1.480 3.725 1.740 4.365 ;
        RECT 2.400 3.725 2.660 4.365 ;
  END
END ls_c2d_x2
END LIBRARY
