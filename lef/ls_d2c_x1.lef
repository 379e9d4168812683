VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ls_d2c_x1
  CLASS CORE ;
  FOREIGN ls_d2c_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 1.410 0.260 1.580 0.930 ;
        RECT 1.410 0.510 1.580 2.080 ;
        RECT 1.410 0.510 1.695 0.680 ;
        RECT 1.505 1.910 2.175 2.080 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 0.355 3.360 1.025 3.530 ;
        RECT 0.950 3.360 1.120 4.930 ;
        RECT 0.950 4.510 1.120 5.180 ;
        RECT 0.950 4.760 1.235 4.930 ;
    END
  END A_N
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
        RECT 0.200 2.425 0.490 3.015 ;
        RECT 1.120 2.425 1.410 3.015 ;
        RECT 2.040 2.425 2.330 3.015 ;
        RECT 2.730 2.425 3.020 3.015 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 3.680 0.845 ;
        RECT 1.020 0.780 1.280 1.420 ;
        RECT 1.135 0.560 1.395 4.470 ;
        RECT 1.135 4.210 1.510 4.470 ;
        RECT 1.250 4.020 1.510 4.660 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.417000 ;
    PORT
      LAYER li1 ;
        RECT 3.250 2.385 3.420 3.055 ;
        RECT 3.250 2.635 3.420 4.930 ;
        RECT 3.250 4.510 3.420 5.180 ;
        RECT 3.250 4.760 3.535 4.930 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.000 5.355 3.680 5.525 ;
        RECT 0.260 2.385 0.430 3.055 ;
        RECT 0.720 0.260 0.890 0.930 ;
        RECT 0.720 0.510 0.890 2.805 ;
        RECT 0.720 2.385 0.890 3.055 ;
        RECT 1.065 1.005 1.235 1.675 ;
        RECT 1.065 1.075 1.235 1.605 ;
        RECT 1.180 2.385 1.350 3.055 ;
        RECT 1.295 3.765 1.465 4.435 ;
        RECT 1.295 3.835 1.465 4.365 ;
        RECT 1.640 2.385 1.810 3.055 ;
        RECT 1.640 2.635 1.810 4.930 ;
        RECT 1.640 3.915 3.075 4.085 ;
        RECT 1.640 4.510 1.810 5.180 ;
        RECT 2.100 2.385 2.270 3.055 ;
        RECT 2.790 2.385 2.960 3.055 ;
        RECT 2.790 4.510 2.960 5.180 ;
        RECT 2.790 4.510 2.960 5.440 ;
        RECT 2.905 3.665 3.075 4.335 ;
      LAYER met1 ;
        RECT 1.005 1.045 1.295 1.635 ;
        RECT 1.020 0.780 1.280 1.420 ;
        RECT 1.235 3.805 1.525 4.395 ;
        RECT 1.250 4.020 1.510 4.660 ;
  END
END ls_d2c_x1
END LIBRARY
