VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_xor2_x1
  CLASS CORE ;
  FOREIGN dsl_xor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 3.020 0.510 3.190 1.910 ;
        RECT 3.020 0.510 3.535 0.680 ;
        RECT 3.020 1.490 3.190 2.160 ;
        RECT 3.135 0.260 3.305 0.930 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 4.975 1.490 5.145 2.160 ;
        RECT 5.090 0.260 5.260 0.930 ;
        RECT 5.090 0.510 5.260 1.910 ;
        RECT 5.090 0.510 5.375 0.680 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.510 2.500 0.680 ;
        RECT 2.215 0.260 2.385 0.930 ;
        RECT 2.330 0.510 2.500 1.910 ;
        RECT 2.330 1.490 2.500 2.160 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.200600 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.510 0.430 0.680 ;
        RECT 0.260 0.260 0.430 0.930 ;
        RECT 0.260 0.510 0.430 1.910 ;
        RECT 0.375 1.490 0.545 2.160 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
        RECT 0.000 5.200 5.520 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 1.015 ;
        RECT 0.000 4.425 5.520 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.710 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
        RECT 0.430 2.425 0.720 3.015 ;
        RECT 1.350 2.425 1.640 3.015 ;
        RECT 2.270 2.425 2.560 3.015 ;
        RECT 2.960 2.425 3.250 3.015 ;
        RECT 3.880 2.425 4.170 3.015 ;
        RECT 4.800 2.425 5.090 3.015 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 5.520 0.845 ;
        RECT 2.630 0.480 2.890 1.120 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.386450 ;
    PORT
      LAYER li1 ;
        RECT 2.445 4.510 2.615 5.180 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.386450 ;
    PORT
      LAYER li1 ;
        RECT 4.285 4.510 4.455 5.180 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 0.000 5.355 5.520 5.525 ;
        RECT 0.375 4.485 0.545 5.015 ;
        RECT 0.375 4.510 0.545 5.180 ;
        RECT 0.490 2.385 0.660 3.055 ;
        RECT 0.720 3.255 0.890 4.085 ;
        RECT 0.720 3.255 1.120 3.425 ;
        RECT 0.720 3.665 0.890 4.335 ;
        RECT 0.950 0.260 1.120 0.930 ;
        RECT 0.950 0.425 1.120 0.955 ;
        RECT 0.950 1.255 1.120 2.805 ;
        RECT 0.950 1.255 1.695 1.425 ;
        RECT 0.950 2.385 1.120 3.055 ;
        RECT 0.950 2.635 1.120 3.425 ;
        RECT 1.065 4.510 1.235 5.180 ;
        RECT 1.065 4.510 1.235 5.440 ;
        RECT 1.410 2.385 1.580 3.055 ;
        RECT 1.410 3.255 1.580 4.085 ;
        RECT 1.410 3.255 2.040 3.425 ;
        RECT 1.410 3.665 1.580 4.335 ;
        RECT 1.525 0.260 1.695 0.930 ;
        RECT 1.525 0.510 1.695 1.425 ;
        RECT 1.755 4.485 1.925 5.015 ;
        RECT 1.755 4.510 1.925 5.180 ;
        RECT 1.870 1.175 2.040 1.705 ;
        RECT 1.870 1.355 2.040 2.805 ;
        RECT 1.870 2.385 2.040 3.055 ;
        RECT 1.870 2.635 2.040 3.425 ;
        RECT 2.215 3.255 2.385 4.085 ;
        RECT 2.215 3.255 3.995 3.425 ;
        RECT 2.215 3.665 2.385 4.335 ;
        RECT 2.330 2.385 2.500 3.055 ;
        RECT 2.675 0.465 2.845 1.135 ;
        RECT 2.675 0.535 2.845 1.065 ;
        RECT 2.905 3.665 3.075 4.195 ;
        RECT 2.905 3.665 3.075 4.335 ;
        RECT 3.020 2.385 3.190 3.055 ;
        RECT 3.365 4.485 3.535 5.015 ;
        RECT 3.365 4.510 3.535 5.180 ;
        RECT 3.480 1.175 3.650 1.705 ;
        RECT 3.480 1.355 3.650 2.805 ;
        RECT 3.480 2.385 3.650 3.055 ;
        RECT 3.480 2.635 3.650 3.425 ;
        RECT 3.825 0.260 3.995 0.930 ;
        RECT 3.825 0.510 3.995 1.425 ;
        RECT 3.825 1.255 4.570 1.425 ;
        RECT 3.825 3.255 3.995 4.085 ;
        RECT 3.825 3.665 3.995 4.335 ;
        RECT 3.940 2.385 4.110 3.055 ;
        RECT 4.400 0.260 4.570 0.930 ;
        RECT 4.400 0.425 4.570 0.955 ;
        RECT 4.400 1.255 4.570 2.805 ;
        RECT 4.400 2.385 4.570 3.055 ;
        RECT 4.400 2.635 4.570 3.425 ;
        RECT 4.400 3.255 4.800 3.425 ;
        RECT 4.630 3.255 4.800 4.085 ;
        RECT 4.630 3.665 4.800 4.195 ;
        RECT 4.630 3.665 4.800 4.335 ;
        RECT 4.860 2.385 5.030 3.055 ;
        RECT 4.975 4.485 5.145 5.015 ;
        RECT 4.975 4.510 5.145 5.180 ;
      LAYER met1 ;
        RECT 0.140 4.775 0.780 5.035 ;
        RECT 0.315 4.455 0.605 5.045 ;
        RECT 0.890 0.395 1.180 0.985 ;
        RECT 0.890 0.545 1.180 1.585 ;
        RECT 0.890 1.295 2.100 1.585 ;
        RECT 1.520 4.370 2.160 4.630 ;
        RECT 1.695 4.455 1.985 5.045 ;
        RECT 1.810 1.145 2.100 1.735 ;
        RECT 2.615 0.505 2.905 1.095 ;
        RECT 2.630 0.480 2.890 1.120 ;
        RECT 2.845 3.635 3.135 4.225 ;
        RECT 2.845 3.785 4.860 4.075 ;
        RECT 3.130 4.775 3.770 5.035 ;
        RECT 3.305 4.455 3.595 5.045 ;
        RECT 3.420 1.145 3.710 1.735 ;
        RECT 3.420 1.295 4.630 1.585 ;
        RECT 4.340 0.395 4.630 0.985 ;
        RECT 4.340 0.545 4.630 1.585 ;
        RECT 4.570 3.635 4.860 4.225 ;
        RECT 4.740 4.370 5.380 4.630 ;
        RECT 4.915 4.455 5.205 5.045 ;
      LAYER met2 ;
        RECT 0.140 4.775 0.780 5.035 ;
        RECT 0.330 4.775 3.580 5.035 ;
        RECT 1.520 4.370 2.160 4.630 ;
        RECT 1.710 4.370 5.190 4.630 ;
        RECT 3.130 4.775 3.770 5.035 ;
        RECT 4.740 4.370 5.380 4.630 ;
  END
END dsl_xor2_x1
END LIBRARY
