VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_buf_x1
  CLASS CORE ;
  FOREIGN dsl_buf_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.260 1.695 0.930 ;
        RECT 1.525 0.920 1.695 1.500 ;
      LAYER met1 ;
        RECT 1.465 0.940 1.755 1.530 ;
        RECT 1.465 1.470 1.755 1.870 ;
        RECT 1.465 1.860 2.215 2.120 ;
        RECT 1.925 1.120 2.215 1.710 ;
        RECT 1.925 1.700 2.215 1.870 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.260 3.535 0.930 ;
        RECT 3.365 0.920 3.535 1.500 ;
      LAYER met1 ;
        RECT 3.305 0.940 3.595 1.530 ;
        RECT 3.305 1.470 3.595 1.870 ;
        RECT 3.305 1.860 4.055 2.120 ;
        RECT 3.765 1.670 4.055 2.260 ;
    END
  END A_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
        RECT 0.000 5.200 5.060 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 1.015 ;
        RECT 0.000 4.425 5.060 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.250 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
        RECT 1.465 2.260 1.755 2.850 ;
        RECT 2.385 2.260 2.675 2.850 ;
        RECT 3.305 2.260 3.595 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 5.060 0.845 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 2.860 0.385 3.120 1.025 ;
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
        RECT 1.065 4.495 1.235 5.025 ;
        RECT 1.065 4.510 1.235 5.180 ;
      LAYER met1 ;
        RECT 1.005 4.465 1.295 5.055 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.000 5.355 5.060 5.525 ;
        RECT 0.605 0.260 0.775 0.930 ;
        RECT 0.605 0.920 0.775 1.710 ;
        RECT 0.605 1.700 0.775 3.740 ;
        RECT 0.605 3.655 0.775 4.325 ;
        RECT 0.605 3.665 0.775 3.730 ;
        RECT 0.605 4.510 0.775 5.180 ;
        RECT 0.605 5.170 0.775 5.440 ;
        RECT 1.065 1.115 1.235 1.785 ;
        RECT 1.525 2.290 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.985 1.115 2.155 1.785 ;
        RECT 1.985 2.385 2.155 3.055 ;
        RECT 1.985 3.045 2.155 3.665 ;
        RECT 1.985 3.655 2.155 4.325 ;
        RECT 1.985 4.510 2.155 5.180 ;
        RECT 1.985 5.170 2.155 5.440 ;
        RECT 2.445 0.260 2.615 0.930 ;
        RECT 2.445 0.920 2.615 1.500 ;
        RECT 2.445 2.290 2.615 2.395 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.905 1.115 3.075 1.785 ;
        RECT 2.905 2.385 3.075 3.055 ;
        RECT 2.905 3.045 3.075 3.740 ;
        RECT 3.365 2.290 3.535 2.395 ;
        RECT 3.365 2.385 3.535 3.055 ;
        RECT 3.365 3.655 3.535 4.325 ;
        RECT 3.825 1.700 3.995 3.740 ;
        RECT 4.285 1.150 4.455 1.710 ;
        RECT 4.285 1.700 4.455 3.740 ;
        RECT 4.285 3.730 4.455 4.290 ;
      LAYER met1 ;
        RECT 0.545 3.320 3.135 3.580 ;
        RECT 0.545 3.570 0.835 3.740 ;
        RECT 0.545 3.730 0.835 4.320 ;
        RECT 1.005 0.385 1.295 1.710 ;
        RECT 1.005 1.120 1.295 1.710 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 1.925 3.730 2.215 4.320 ;
        RECT 1.940 3.725 2.200 4.365 ;
        RECT 2.385 0.940 2.675 1.530 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.845 0.385 3.135 1.710 ;
        RECT 2.845 1.120 3.135 1.710 ;
        RECT 2.845 3.180 3.135 3.770 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 3.305 3.320 4.055 3.580 ;
        RECT 3.305 3.570 3.595 3.740 ;
        RECT 3.305 3.730 3.595 4.320 ;
        RECT 3.765 3.180 4.055 3.770 ;
        RECT 4.225 1.120 4.515 1.710 ;
        RECT 4.225 3.730 4.515 4.320 ;
        RECT 4.240 1.075 4.500 1.715 ;
        RECT 4.240 3.725 4.500 4.365 ;
      LAYER met2 ;
        RECT 1.940 3.725 2.200 4.365 ;
        RECT 1.940 3.960 4.500 4.150 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.400 1.290 4.500 1.480 ;
        RECT 4.240 1.075 4.500 1.715 ;
        RECT 4.240 3.725 4.500 4.365 ;
  END
END dsl_buf_x1
END LIBRARY
