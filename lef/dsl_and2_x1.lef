VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_and2_x1
  CLASS CORE ;
  FOREIGN dsl_and2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 5.440 ;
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
        RECT 1.465 1.860 4.055 2.120 ;
        RECT 3.765 1.670 4.055 2.260 ;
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
        RECT 3.320 1.075 3.580 1.715 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 9.805 0.260 9.975 0.930 ;
        RECT 9.805 0.920 9.975 1.500 ;
      LAYER met1 ;
        RECT 8.365 1.670 8.655 2.260 ;
        RECT 8.365 1.860 10.035 2.120 ;
        RECT 9.745 0.940 10.035 1.530 ;
        RECT 9.745 1.470 10.035 1.870 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 11.645 0.260 11.815 0.930 ;
        RECT 11.645 0.920 11.815 1.500 ;
      LAYER met1 ;
        RECT 11.585 0.940 11.875 1.530 ;
        RECT 11.600 1.075 11.860 1.715 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
        RECT 0.000 5.200 12.420 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.420 1.015 ;
        RECT 0.000 4.425 12.420 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 12.610 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 12.420 2.960 ;
        RECT 1.465 2.260 1.755 2.850 ;
        RECT 2.385 2.260 2.675 2.850 ;
        RECT 3.305 2.260 3.595 2.850 ;
        RECT 9.745 2.260 10.035 2.850 ;
        RECT 10.665 2.260 10.955 2.850 ;
        RECT 11.585 2.260 11.875 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 12.420 0.845 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 9.300 0.385 9.560 1.025 ;
        RECT 11.140 0.385 11.400 1.025 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.454300 ;
    PORT
      LAYER li1 ;
        RECT 7.045 4.495 7.215 5.025 ;
        RECT 7.045 4.510 7.215 5.180 ;
      LAYER met1 ;
        RECT 6.985 4.465 7.275 5.055 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.312700 ;
    PORT
      LAYER li1 ;
        RECT 4.285 4.510 4.455 5.180 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 12.420 0.085 ;
        RECT 0.000 5.355 12.420 5.525 ;
        RECT 0.605 0.260 0.775 0.930 ;
        RECT 0.605 0.920 0.775 1.710 ;
        RECT 0.605 1.700 0.775 3.740 ;
        RECT 1.065 1.115 1.235 1.785 ;
        RECT 1.525 2.290 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.525 3.655 1.695 4.325 ;
        RECT 1.985 1.150 2.155 2.395 ;
        RECT 1.985 2.385 2.155 3.055 ;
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
        RECT 3.825 3.730 3.995 4.290 ;
        RECT 4.285 1.150 4.455 1.710 ;
        RECT 4.285 1.700 4.455 3.740 ;
        RECT 4.285 3.730 4.455 4.290 ;
        RECT 4.745 3.655 4.915 4.325 ;
        RECT 5.205 4.510 5.375 5.180 ;
        RECT 5.665 3.655 5.835 4.325 ;
        RECT 6.125 4.510 6.295 5.180 ;
        RECT 6.125 5.170 6.295 5.440 ;
        RECT 6.585 1.150 6.755 1.710 ;
        RECT 6.585 1.700 6.755 3.740 ;
        RECT 6.585 3.655 6.755 4.325 ;
        RECT 6.585 3.665 6.755 3.730 ;
        RECT 7.505 3.655 7.675 4.325 ;
        RECT 7.965 1.150 8.135 1.710 ;
        RECT 7.965 1.700 8.135 3.740 ;
        RECT 7.965 3.730 8.135 4.290 ;
        RECT 7.965 4.510 8.135 5.180 ;
        RECT 7.965 5.170 8.135 5.440 ;
        RECT 8.425 1.700 8.595 3.740 ;
        RECT 8.425 3.730 8.595 4.290 ;
        RECT 8.885 0.260 9.055 0.930 ;
        RECT 8.885 0.920 9.055 1.710 ;
        RECT 8.885 1.700 9.055 3.740 ;
        RECT 9.345 1.115 9.515 1.785 ;
        RECT 9.805 2.290 9.975 2.395 ;
        RECT 9.805 2.385 9.975 3.055 ;
        RECT 9.805 3.655 9.975 4.325 ;
        RECT 10.265 1.700 10.435 2.395 ;
        RECT 10.265 2.385 10.435 3.055 ;
        RECT 10.265 3.045 10.435 4.290 ;
        RECT 10.725 0.260 10.895 0.930 ;
        RECT 10.725 0.920 10.895 1.500 ;
        RECT 10.725 2.290 10.895 2.395 ;
        RECT 10.725 2.385 10.895 3.055 ;
        RECT 11.185 1.115 11.355 1.785 ;
        RECT 11.185 2.385 11.355 3.055 ;
        RECT 11.185 3.045 11.355 3.740 ;
        RECT 11.645 2.290 11.815 2.395 ;
        RECT 11.645 2.385 11.815 3.055 ;
        RECT 11.645 3.655 11.815 4.325 ;
      LAYER met1 ;
        RECT 0.545 3.180 0.835 3.770 ;
        RECT 0.545 3.320 4.975 3.580 ;
        RECT 1.005 0.385 1.295 1.710 ;
        RECT 1.005 1.120 1.295 1.710 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 1.465 3.730 1.755 4.320 ;
        RECT 1.480 3.725 1.740 4.365 ;
        RECT 1.925 1.120 2.215 1.710 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 2.385 0.940 2.675 1.530 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.845 0.385 3.135 1.710 ;
        RECT 2.845 1.120 3.135 1.710 ;
        RECT 2.845 3.180 3.135 3.770 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 3.305 3.730 3.595 4.320 ;
        RECT 3.320 3.725 3.580 4.365 ;
        RECT 3.765 3.730 4.055 4.320 ;
        RECT 3.780 3.725 4.040 4.365 ;
        RECT 4.225 1.120 4.515 1.710 ;
        RECT 4.225 3.730 4.515 4.320 ;
        RECT 4.240 1.075 4.500 1.715 ;
        RECT 4.240 3.725 4.500 4.365 ;
        RECT 4.685 3.570 4.975 3.740 ;
        RECT 4.685 3.730 4.975 4.320 ;
        RECT 5.605 3.320 11.415 3.580 ;
        RECT 5.605 3.570 5.895 3.740 ;
        RECT 5.605 3.730 5.895 4.320 ;
        RECT 6.525 1.120 6.815 1.710 ;
        RECT 6.540 1.075 6.800 1.715 ;
        RECT 7.445 3.730 7.735 4.320 ;
        RECT 7.460 3.725 7.720 4.365 ;
        RECT 7.905 1.120 8.195 1.710 ;
        RECT 7.905 3.730 8.195 4.320 ;
        RECT 7.920 1.075 8.180 1.715 ;
        RECT 7.920 3.725 8.180 4.365 ;
        RECT 8.365 3.730 8.655 4.320 ;
        RECT 8.380 3.725 8.640 4.365 ;
        RECT 8.825 3.180 9.115 3.770 ;
        RECT 9.285 0.385 9.575 1.710 ;
        RECT 9.285 1.120 9.575 1.710 ;
        RECT 9.300 0.385 9.560 1.025 ;
        RECT 9.745 3.730 10.035 4.320 ;
        RECT 9.760 3.725 10.020 4.365 ;
        RECT 10.205 1.670 10.495 2.260 ;
        RECT 10.205 1.860 10.955 2.120 ;
        RECT 10.205 3.730 10.495 4.320 ;
        RECT 10.220 3.725 10.480 4.365 ;
        RECT 10.665 0.940 10.955 1.530 ;
        RECT 10.665 1.470 10.955 1.870 ;
        RECT 11.125 0.385 11.415 1.710 ;
        RECT 11.125 1.120 11.415 1.710 ;
        RECT 11.125 3.180 11.415 3.770 ;
        RECT 11.140 0.385 11.400 1.025 ;
        RECT 11.585 3.730 11.875 4.320 ;
        RECT 11.600 3.725 11.860 4.365 ;
      LAYER met2 ;
        RECT 1.480 3.350 1.740 3.735 ;
        RECT 1.480 3.350 4.040 3.540 ;
        RECT 1.480 3.725 1.740 4.365 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 1.940 1.705 2.200 2.090 ;
        RECT 1.940 1.900 6.800 2.090 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.400 1.705 2.660 2.090 ;
        RECT 3.320 1.075 3.580 1.715 ;
        RECT 3.320 1.290 4.500 1.480 ;
        RECT 3.320 3.725 3.580 4.365 ;
        RECT 3.320 4.355 3.580 4.655 ;
        RECT 3.320 4.515 4.500 4.655 ;
        RECT 3.780 3.350 4.040 3.735 ;
        RECT 3.780 3.725 4.040 4.365 ;
        RECT 4.240 1.075 4.500 1.715 ;
        RECT 4.240 3.725 4.500 4.365 ;
        RECT 4.240 4.355 4.500 4.655 ;
        RECT 6.540 1.075 6.800 1.715 ;
        RECT 6.540 1.705 6.800 2.090 ;
        RECT 7.460 3.725 7.720 4.365 ;
        RECT 7.460 4.355 7.720 4.655 ;
        RECT 7.460 4.515 10.480 4.655 ;
        RECT 7.920 1.075 8.180 1.715 ;
        RECT 7.920 1.290 11.860 1.480 ;
        RECT 7.920 3.350 8.180 3.735 ;
        RECT 7.920 3.350 11.860 3.540 ;
        RECT 7.920 3.725 8.180 4.365 ;
        RECT 8.380 3.725 8.640 4.365 ;
        RECT 8.380 3.960 10.020 4.150 ;
        RECT 9.760 3.725 10.020 4.365 ;
        RECT 10.220 3.725 10.480 4.365 ;
        RECT 10.220 4.355 10.480 4.655 ;
        RECT 11.600 1.075 11.860 1.715 ;
        RECT 11.600 3.350 11.860 3.735 ;
        RECT 11.600 3.725 11.860 4.365 ;
  END
END dsl_and2_x1
END LIBRARY
