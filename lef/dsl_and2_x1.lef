VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_and2_x1
  CLASS CORE ;
  FOREIGN dsl_and2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 0.950 0.260 1.120 0.930 ;
        RECT 0.950 0.510 1.235 0.680 ;
        RECT 1.065 0.510 1.235 1.425 ;
        RECT 1.065 1.255 1.350 1.425 ;
        RECT 1.180 1.005 1.350 1.675 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 1.640 3.765 1.810 4.435 ;
        RECT 1.640 4.015 2.155 4.185 ;
        RECT 1.985 4.015 2.155 4.930 ;
        RECT 1.985 4.510 2.155 5.180 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 3.710 0.260 3.880 0.930 ;
        RECT 3.710 0.510 3.995 0.680 ;
        RECT 3.825 0.510 3.995 1.425 ;
        RECT 3.825 1.255 4.110 1.425 ;
        RECT 3.940 1.005 4.110 1.675 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 3.020 3.765 3.190 4.435 ;
        RECT 3.020 4.015 3.650 4.185 ;
        RECT 3.365 4.760 3.650 4.930 ;
        RECT 3.480 4.015 3.650 4.930 ;
        RECT 3.480 4.510 3.650 5.180 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
        RECT 0.000 5.200 4.600 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 1.015 ;
        RECT 0.000 4.425 4.600 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.790 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
        RECT 0.430 2.425 0.720 3.015 ;
        RECT 1.350 2.425 1.640 3.015 ;
        RECT 2.270 2.425 2.560 3.015 ;
        RECT 3.190 2.425 3.480 3.015 ;
        RECT 4.110 2.425 4.400 3.015 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 4.600 0.845 ;
        RECT 0.560 0.780 0.820 1.420 ;
        RECT 2.285 4.020 2.545 4.660 ;
        RECT 2.285 4.210 4.040 4.470 ;
        RECT 3.320 0.560 3.580 4.470 ;
        RECT 3.320 0.780 3.580 1.420 ;
        RECT 3.780 4.020 4.040 4.660 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.182900 ;
    PORT
      LAYER li1 ;
        RECT 0.605 4.760 0.890 4.930 ;
        RECT 0.720 4.510 0.890 5.180 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.260 1.695 0.930 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.000 5.355 4.600 5.525 ;
        RECT 0.260 0.260 0.430 0.930 ;
        RECT 0.260 0.510 0.430 2.185 ;
        RECT 0.260 2.015 2.040 2.185 ;
        RECT 0.260 4.510 0.430 5.180 ;
        RECT 0.260 4.510 0.430 5.440 ;
        RECT 0.375 3.665 0.545 4.335 ;
        RECT 0.375 3.735 0.545 4.265 ;
        RECT 0.490 2.385 0.660 3.055 ;
        RECT 0.605 1.005 0.775 1.675 ;
        RECT 0.605 1.075 0.775 1.605 ;
        RECT 0.950 2.385 1.120 3.055 ;
        RECT 0.950 2.635 1.120 3.425 ;
        RECT 0.950 3.255 2.845 3.425 ;
        RECT 1.065 3.255 1.235 4.085 ;
        RECT 1.065 3.665 1.235 4.335 ;
        RECT 1.180 4.510 1.350 5.180 ;
        RECT 1.180 4.510 1.350 5.440 ;
        RECT 1.410 2.385 1.580 3.055 ;
        RECT 1.755 1.105 1.925 1.775 ;
        RECT 1.755 1.355 1.925 2.185 ;
        RECT 1.870 2.015 2.040 2.805 ;
        RECT 1.870 2.385 2.040 3.055 ;
        RECT 1.985 0.260 2.155 0.930 ;
        RECT 2.330 1.105 2.500 1.775 ;
        RECT 2.330 1.355 2.500 2.185 ;
        RECT 2.330 2.015 2.960 2.185 ;
        RECT 2.330 2.385 2.500 3.055 ;
        RECT 2.330 3.765 2.500 4.435 ;
        RECT 2.330 3.835 2.500 4.365 ;
        RECT 2.445 0.000 2.615 0.930 ;
        RECT 2.445 0.260 2.615 0.930 ;
        RECT 2.675 3.255 2.845 4.930 ;
        RECT 2.675 4.510 2.845 5.180 ;
        RECT 2.790 2.015 2.960 2.805 ;
        RECT 2.790 2.015 3.190 2.185 ;
        RECT 2.790 2.385 2.960 3.055 ;
        RECT 3.020 0.260 3.190 0.930 ;
        RECT 3.020 0.510 3.190 2.185 ;
        RECT 3.250 2.385 3.420 3.055 ;
        RECT 3.365 1.005 3.535 1.675 ;
        RECT 3.365 1.075 3.535 1.605 ;
        RECT 3.710 2.385 3.880 3.055 ;
        RECT 3.710 2.635 3.880 3.425 ;
        RECT 3.710 3.255 4.340 3.425 ;
        RECT 3.760 3.255 4.290 3.425 ;
        RECT 3.825 3.765 3.995 4.435 ;
        RECT 3.825 3.835 3.995 4.365 ;
        RECT 4.170 2.385 4.340 3.055 ;
        RECT 4.170 3.255 4.340 4.930 ;
        RECT 4.170 4.510 4.340 5.180 ;
      LAYER met1 ;
        RECT 0.315 3.195 0.605 4.145 ;
        RECT 0.315 3.195 4.170 3.485 ;
        RECT 0.315 3.705 0.605 4.295 ;
        RECT 0.545 1.045 0.835 1.635 ;
        RECT 0.560 0.780 0.820 1.420 ;
        RECT 2.270 3.805 2.560 4.395 ;
        RECT 2.285 4.020 2.545 4.660 ;
        RECT 3.305 1.045 3.595 1.635 ;
        RECT 3.320 0.780 3.580 1.420 ;
        RECT 3.730 3.195 4.320 3.485 ;
        RECT 3.765 3.805 4.055 4.395 ;
        RECT 3.780 4.020 4.040 4.660 ;
  END
END dsl_and2_x1
END LIBRARY
