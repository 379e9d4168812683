VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_xor2_x1
  CLASS CORE ;
  FOREIGN dsl_xor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.260 0.775 0.930 ;
        RECT 0.605 0.415 0.775 0.945 ;
      LAYER met1 ;
        RECT 0.545 0.385 0.835 0.975 ;
        RECT 0.545 0.385 0.835 2.120 ;
        RECT 0.545 1.860 3.135 2.120 ;
        RECT 2.845 1.120 3.135 1.710 ;
        RECT 2.845 1.700 3.135 1.870 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.260 4.455 0.930 ;
        RECT 4.285 0.415 4.455 0.945 ;
      LAYER met1 ;
        RECT 4.225 0.385 4.515 0.975 ;
        RECT 4.225 0.385 4.515 1.710 ;
        RECT 4.240 1.075 4.500 1.715 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 5.205 0.260 5.375 0.930 ;
        RECT 5.205 0.415 5.375 0.945 ;
      LAYER met1 ;
        RECT 5.145 0.385 5.435 0.975 ;
        RECT 5.145 0.385 5.435 2.120 ;
        RECT 5.145 1.860 7.735 2.120 ;
        RECT 7.445 1.120 7.735 1.710 ;
        RECT 7.445 1.700 7.735 1.870 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 8.885 0.260 9.055 0.930 ;
        RECT 8.885 0.415 9.055 0.945 ;
      LAYER met1 ;
        RECT 8.825 0.385 9.115 0.975 ;
        RECT 8.825 0.385 9.115 1.710 ;
        RECT 8.840 1.075 9.100 1.715 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
        RECT 0.000 5.200 9.660 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 1.015 ;
        RECT 0.000 4.425 9.660 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.850 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 9.660 2.960 ;
        RECT 0.545 2.260 0.835 2.850 ;
        RECT 2.385 2.260 2.675 2.850 ;
        RECT 4.225 2.260 4.515 2.850 ;
        RECT 5.145 2.260 5.435 2.850 ;
        RECT 6.985 2.260 7.275 2.850 ;
        RECT 8.825 2.260 9.115 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 9.660 0.845 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 3.780 0.385 4.040 1.025 ;
        RECT 5.620 0.385 5.880 1.025 ;
        RECT 8.380 0.385 8.640 1.025 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.454300 ;
    PORT
      LAYER li1 ;
        RECT 1.525 4.495 1.695 5.025 ;
        RECT 1.525 4.510 1.695 5.180 ;
      LAYER met1 ;
        RECT 1.465 4.465 1.755 5.055 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.454300 ;
    PORT
      LAYER li1 ;
        RECT 3.365 4.495 3.535 5.025 ;
        RECT 3.365 4.510 3.535 5.180 ;
      LAYER met1 ;
        RECT 3.305 4.465 3.595 5.055 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 9.660 0.085 ;
        RECT 0.000 5.355 9.660 5.525 ;
        RECT 0.605 2.290 0.775 2.395 ;
        RECT 0.605 2.385 0.775 3.055 ;
        RECT 0.605 4.495 0.775 5.025 ;
        RECT 0.605 4.510 0.775 5.180 ;
        RECT 1.065 1.115 1.235 1.785 ;
        RECT 1.065 3.655 1.235 4.325 ;
        RECT 1.150 3.970 1.610 4.140 ;
        RECT 1.525 0.260 1.695 0.930 ;
        RECT 1.525 0.920 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.525 3.045 1.695 4.325 ;
        RECT 1.985 1.115 2.155 1.785 ;
        RECT 1.985 3.655 2.155 4.325 ;
        RECT 2.445 2.290 2.615 2.395 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.445 4.495 2.615 5.025 ;
        RECT 2.445 4.510 2.615 5.180 ;
        RECT 2.905 1.115 3.075 1.785 ;
        RECT 2.905 3.655 3.075 4.325 ;
        RECT 3.365 0.260 3.535 0.930 ;
        RECT 3.365 0.920 3.535 2.395 ;
        RECT 3.365 2.385 3.535 3.055 ;
        RECT 3.365 3.045 3.535 4.325 ;
        RECT 3.365 3.655 3.535 3.740 ;
        RECT 3.450 3.970 3.910 4.140 ;
        RECT 3.825 1.115 3.995 1.785 ;
        RECT 3.825 3.655 3.995 4.325 ;
        RECT 4.285 2.290 4.455 2.395 ;
        RECT 4.285 2.385 4.455 3.055 ;
        RECT 4.285 4.495 4.455 5.025 ;
        RECT 4.285 4.510 4.455 5.180 ;
        RECT 4.370 4.790 5.290 4.960 ;
        RECT 5.205 2.290 5.375 2.395 ;
        RECT 5.205 2.385 5.375 3.055 ;
        RECT 5.205 4.510 5.375 5.180 ;
        RECT 5.665 1.115 5.835 1.785 ;
        RECT 5.665 3.655 5.835 4.325 ;
        RECT 5.750 3.970 6.210 4.140 ;
        RECT 6.125 0.260 6.295 0.930 ;
        RECT 6.125 0.920 6.295 2.395 ;
        RECT 6.125 2.385 6.295 3.055 ;
        RECT 6.125 3.045 6.295 4.325 ;
        RECT 6.125 4.510 6.295 5.180 ;
        RECT 6.125 5.170 6.295 5.440 ;
        RECT 6.585 1.115 6.755 1.785 ;
        RECT 6.585 3.655 6.755 4.325 ;
        RECT 7.045 2.290 7.215 2.395 ;
        RECT 7.045 2.385 7.215 3.055 ;
        RECT 7.045 4.495 7.215 5.025 ;
        RECT 7.045 4.510 7.215 5.180 ;
        RECT 7.505 1.115 7.675 1.785 ;
        RECT 7.965 0.260 8.135 0.930 ;
        RECT 7.965 0.920 8.135 2.395 ;
        RECT 7.965 2.385 8.135 3.055 ;
        RECT 7.965 3.045 8.135 4.325 ;
        RECT 8.425 1.115 8.595 1.785 ;
        RECT 8.885 2.290 9.055 2.395 ;
        RECT 8.885 2.385 9.055 3.055 ;
      LAYER met1 ;
        RECT 0.370 4.795 1.010 5.055 ;
        RECT 0.545 4.465 0.835 5.055 ;
        RECT 1.005 0.385 1.295 1.710 ;
        RECT 1.005 1.120 1.295 1.710 ;
        RECT 1.005 3.730 1.295 4.320 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 1.020 3.720 1.280 4.360 ;
        RECT 1.925 1.120 2.215 1.710 ;
        RECT 1.925 3.320 3.595 3.580 ;
        RECT 1.925 3.570 2.215 3.740 ;
        RECT 1.925 3.730 2.215 4.320 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 2.035 4.515 2.675 4.775 ;
        RECT 2.385 4.465 2.675 5.055 ;
        RECT 2.845 3.730 3.135 4.320 ;
        RECT 2.860 3.720 3.120 4.360 ;
        RECT 3.305 3.180 3.595 3.770 ;
        RECT 3.765 0.385 4.055 1.710 ;
        RECT 3.765 1.120 4.055 1.710 ;
        RECT 3.780 0.385 4.040 1.025 ;
        RECT 4.050 4.795 4.690 5.055 ;
        RECT 4.225 4.465 4.515 5.055 ;
        RECT 5.605 0.385 5.895 1.710 ;
        RECT 5.605 1.120 5.895 1.710 ;
        RECT 5.620 0.385 5.880 1.025 ;
        RECT 6.525 1.120 6.815 1.710 ;
        RECT 6.525 3.730 6.815 4.320 ;
        RECT 6.540 1.075 6.800 1.715 ;
        RECT 6.540 3.720 6.800 4.360 ;
        RECT 6.985 4.465 7.275 5.055 ;
        RECT 6.985 4.515 7.625 4.775 ;
        RECT 7.905 3.730 8.195 4.320 ;
        RECT 7.920 3.720 8.180 4.360 ;
        RECT 8.365 0.385 8.655 1.710 ;
        RECT 8.365 1.120 8.655 1.710 ;
        RECT 8.380 0.385 8.640 1.025 ;
      LAYER met2 ;
        RECT 0.370 4.795 1.010 5.055 ;
        RECT 0.690 4.915 4.370 5.055 ;
        RECT 1.020 3.720 1.280 4.360 ;
        RECT 1.150 3.960 2.990 4.150 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 2.035 4.515 2.675 4.775 ;
        RECT 2.070 1.290 4.370 1.480 ;
        RECT 2.530 4.515 7.130 4.655 ;
        RECT 2.860 3.720 3.120 4.360 ;
        RECT 4.050 4.795 4.690 5.055 ;
        RECT 4.240 1.075 4.500 1.715 ;
        RECT 6.540 1.075 6.800 1.715 ;
        RECT 6.540 3.720 6.800 4.360 ;
        RECT 6.670 1.290 8.970 1.480 ;
        RECT 6.670 3.960 8.050 4.150 ;
        RECT 6.985 4.515 7.625 4.775 ;
        RECT 7.920 3.720 8.180 4.360 ;
        RECT 8.840 1.075 9.100 1.715 ;
  END
END dsl_xor2_x1
END LIBRARY
