VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_buf_x1
  CLASS CORE ;
  FOREIGN dsl_buf_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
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
        RECT 0.000 0.535 3.220 0.845 ;
        RECT 1.135 0.780 1.395 1.420 ;
        RECT 1.250 0.560 1.510 4.470 ;
        RECT 1.250 4.210 1.625 4.470 ;
        RECT 1.365 4.020 1.625 4.660 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 2.790 4.510 2.960 5.180 ;
        RECT 2.790 4.760 3.075 4.930 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 2.790 0.260 2.960 0.930 ;
        RECT 2.790 0.510 3.075 0.680 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.000 5.355 3.220 5.525 ;
        RECT 0.375 2.385 0.545 3.055 ;
        RECT 0.655 1.850 1.185 2.020 ;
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
        RECT 1.755 3.915 2.730 4.085 ;
        RECT 1.755 4.510 1.925 5.180 ;
        RECT 2.215 2.385 2.385 3.055 ;
        RECT 2.330 0.000 2.500 0.930 ;
        RECT 2.330 0.260 2.500 0.930 ;
        RECT 2.330 4.510 2.500 5.180 ;
        RECT 2.330 4.510 2.500 5.440 ;
        RECT 2.560 1.105 2.730 1.775 ;
        RECT 2.560 1.175 2.730 1.705 ;
        RECT 2.560 3.665 2.730 4.335 ;
      LAYER met1 ;
        RECT 0.625 1.790 1.215 2.080 ;
        RECT 0.775 1.790 2.790 2.080 ;
        RECT 1.120 1.045 1.410 1.635 ;
        RECT 1.135 0.780 1.395 1.420 ;
        RECT 1.350 3.805 1.640 4.395 ;
        RECT 1.365 4.020 1.625 4.660 ;
        RECT 2.500 1.145 2.790 1.735 ;
        RECT 2.500 1.295 2.790 2.080 ;
  END
END dsl_buf_x1
END LIBRARY
