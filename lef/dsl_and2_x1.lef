VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_and2_x1
  CLASS CORE ;
  FOREIGN dsl_and2_x1 ;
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
        RECT 1.985 0.260 2.155 0.930 ;
        RECT 1.985 0.920 2.155 1.500 ;
      LAYER met1 ;
        RECT 1.925 0.940 2.215 1.530 ;
        RECT 1.925 1.470 2.215 1.870 ;
        RECT 1.925 1.860 4.515 2.120 ;
        RECT 4.225 1.120 4.515 1.710 ;
        RECT 4.225 1.700 4.515 1.870 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.115 2.615 1.785 ;
      LAYER met1 ;
        RECT 2.385 1.120 2.675 1.710 ;
        RECT 2.400 1.075 2.660 1.715 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 5.665 0.260 5.835 0.930 ;
        RECT 5.665 0.920 5.835 1.500 ;
      LAYER met1 ;
        RECT 5.605 0.940 5.895 1.530 ;
        RECT 5.620 1.075 5.880 1.715 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.115 6.295 1.785 ;
      LAYER met1 ;
        RECT 6.065 1.120 6.355 1.710 ;
        RECT 6.065 1.700 6.355 1.870 ;
        RECT 6.065 1.860 6.815 2.120 ;
        RECT 6.525 0.940 6.815 1.530 ;
        RECT 6.525 1.470 6.815 1.870 ;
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
        RECT 1.925 2.260 2.215 2.850 ;
        RECT 2.845 2.260 3.135 2.850 ;
        RECT 3.765 2.260 4.055 2.850 ;
        RECT 4.685 2.260 4.975 2.850 ;
        RECT 5.605 2.260 5.895 2.850 ;
        RECT 6.525 2.260 6.815 2.850 ;
        RECT 7.445 2.260 7.735 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 9.660 0.845 ;
        RECT 1.480 0.385 1.740 1.025 ;
        RECT 3.320 0.385 3.580 1.025 ;
        RECT 5.160 0.385 5.420 1.025 ;
        RECT 7.000 0.385 7.260 1.025 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.454300 ;
    PORT
      LAYER li1 ;
        RECT 4.745 4.495 4.915 5.025 ;
        RECT 4.745 4.510 4.915 5.180 ;
      LAYER met1 ;
        RECT 4.685 4.465 4.975 5.055 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.312700 ;
    PORT
      LAYER li1 ;
        RECT 1.985 4.495 2.155 5.025 ;
        RECT 1.985 4.510 2.155 5.180 ;
      LAYER met1 ;
        RECT 1.925 4.465 2.215 5.055 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 9.660 0.085 ;
        RECT 0.000 5.355 9.660 5.525 ;
        RECT 0.605 1.150 0.775 1.710 ;
        RECT 0.605 1.700 0.775 3.740 ;
        RECT 0.605 3.730 0.775 4.290 ;
        RECT 1.065 0.260 1.235 0.930 ;
        RECT 1.065 0.920 1.235 1.710 ;
        RECT 1.065 1.700 1.235 3.740 ;
        RECT 1.525 1.115 1.695 1.785 ;
        RECT 1.985 2.290 2.155 2.395 ;
        RECT 1.985 2.385 2.155 3.055 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.445 3.045 2.615 3.665 ;
        RECT 2.445 3.655 2.615 4.325 ;
        RECT 2.905 0.260 3.075 0.930 ;
        RECT 2.905 0.920 3.075 1.500 ;
        RECT 2.905 2.290 3.075 2.395 ;
        RECT 2.905 2.385 3.075 3.055 ;
        RECT 2.905 4.510 3.075 5.180 ;
        RECT 3.365 1.115 3.535 1.785 ;
        RECT 3.365 3.655 3.535 4.325 ;
        RECT 3.825 0.260 3.995 0.930 ;
        RECT 3.825 0.920 3.995 1.500 ;
        RECT 3.825 2.290 3.995 2.395 ;
        RECT 3.825 2.385 3.995 3.055 ;
        RECT 3.825 4.510 3.995 5.180 ;
        RECT 3.825 5.170 3.995 5.440 ;
        RECT 4.285 1.115 4.455 1.785 ;
        RECT 4.285 2.385 4.455 3.055 ;
        RECT 4.285 3.045 4.455 3.665 ;
        RECT 4.285 3.655 4.455 4.325 ;
        RECT 4.745 0.260 4.915 0.930 ;
        RECT 4.745 0.920 4.915 1.500 ;
        RECT 4.745 2.290 4.915 2.395 ;
        RECT 4.745 2.385 4.915 3.055 ;
        RECT 5.205 1.115 5.375 1.785 ;
        RECT 5.205 3.655 5.375 4.325 ;
        RECT 5.665 2.290 5.835 2.395 ;
        RECT 5.665 2.385 5.835 3.055 ;
        RECT 5.665 4.510 5.835 5.180 ;
        RECT 5.665 5.170 5.835 5.440 ;
        RECT 6.125 2.385 6.295 3.055 ;
        RECT 6.125 3.045 6.295 4.290 ;
        RECT 6.585 0.260 6.755 0.930 ;
        RECT 6.585 0.920 6.755 1.500 ;
        RECT 6.585 2.290 6.755 2.395 ;
        RECT 6.585 2.385 6.755 3.055 ;
        RECT 6.585 3.655 6.755 4.325 ;
        RECT 7.045 1.115 7.215 1.785 ;
        RECT 7.045 2.385 7.215 3.055 ;
        RECT 7.045 3.045 7.215 4.290 ;
        RECT 7.505 0.260 7.675 0.930 ;
        RECT 7.505 0.920 7.675 1.500 ;
        RECT 7.505 2.290 7.675 2.395 ;
        RECT 7.505 2.385 7.675 3.055 ;
        RECT 7.965 1.150 8.135 1.710 ;
        RECT 7.965 1.700 8.135 3.740 ;
        RECT 8.425 1.150 8.595 1.710 ;
        RECT 8.425 1.700 8.595 3.740 ;
        RECT 8.425 3.730 8.595 4.290 ;
        RECT 8.885 1.700 9.055 3.740 ;
        RECT 8.885 3.730 9.055 4.290 ;
      LAYER met1 ;
        RECT 0.545 1.120 0.835 1.710 ;
        RECT 0.545 3.730 0.835 4.320 ;
        RECT 0.560 1.075 0.820 1.715 ;
        RECT 0.560 3.725 0.820 4.365 ;
        RECT 1.005 3.180 1.295 3.770 ;
        RECT 1.005 3.320 2.675 3.580 ;
        RECT 1.465 0.385 1.755 1.710 ;
        RECT 1.465 1.120 1.755 1.710 ;
        RECT 1.480 0.385 1.740 1.025 ;
        RECT 2.385 3.570 2.675 3.740 ;
        RECT 2.385 3.730 2.675 4.320 ;
        RECT 2.845 0.940 3.135 1.530 ;
        RECT 2.860 1.075 3.120 1.715 ;
        RECT 3.305 0.385 3.595 1.710 ;
        RECT 3.305 1.120 3.595 1.710 ;
        RECT 3.305 3.730 3.595 4.320 ;
        RECT 3.320 0.385 3.580 1.025 ;
        RECT 3.320 3.725 3.580 4.365 ;
        RECT 3.765 0.940 4.055 1.530 ;
        RECT 3.780 1.075 4.040 1.715 ;
        RECT 4.225 3.730 4.515 4.320 ;
        RECT 4.240 3.725 4.500 4.365 ;
        RECT 4.685 0.940 4.975 1.530 ;
        RECT 4.700 1.075 4.960 1.715 ;
        RECT 5.145 0.385 5.435 1.710 ;
        RECT 5.145 1.120 5.435 1.710 ;
        RECT 5.145 3.730 5.435 4.320 ;
        RECT 5.160 0.385 5.420 1.025 ;
        RECT 5.160 3.725 5.420 4.365 ;
        RECT 6.065 3.730 6.355 4.320 ;
        RECT 6.080 3.725 6.340 4.365 ;
        RECT 6.525 3.320 8.195 3.580 ;
        RECT 6.525 3.570 6.815 3.740 ;
        RECT 6.525 3.730 6.815 4.320 ;
        RECT 6.985 0.385 7.275 1.710 ;
        RECT 6.985 1.120 7.275 1.710 ;
        RECT 6.985 3.730 7.275 4.320 ;
        RECT 7.000 0.385 7.260 1.025 ;
        RECT 7.000 3.725 7.260 4.365 ;
        RECT 7.445 0.940 7.735 1.530 ;
        RECT 7.445 1.470 7.735 1.870 ;
        RECT 7.445 1.860 9.115 2.120 ;
        RECT 7.905 1.120 8.195 1.710 ;
        RECT 7.905 3.180 8.195 3.770 ;
        RECT 7.920 1.075 8.180 1.715 ;
        RECT 8.365 1.120 8.655 1.710 ;
        RECT 8.365 3.730 8.655 4.320 ;
        RECT 8.380 1.075 8.640 1.715 ;
        RECT 8.380 3.725 8.640 4.365 ;
        RECT 8.825 1.670 9.115 2.260 ;
        RECT 8.825 3.730 9.115 4.320 ;
        RECT 8.840 3.725 9.100 4.365 ;
      LAYER met2 ;
        RECT 0.560 1.075 0.820 1.715 ;
        RECT 0.560 1.705 0.820 2.090 ;
        RECT 0.560 1.900 4.040 2.090 ;
        RECT 0.560 3.350 0.820 3.735 ;
        RECT 0.560 3.350 4.500 3.540 ;
        RECT 0.560 3.725 0.820 4.365 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.400 1.290 3.120 1.480 ;
        RECT 2.860 1.075 3.120 1.715 ;
        RECT 3.320 3.725 3.580 4.365 ;
        RECT 3.320 4.355 3.580 4.655 ;
        RECT 3.320 4.515 8.640 4.655 ;
        RECT 3.780 1.075 4.040 1.715 ;
        RECT 3.780 1.705 4.040 2.090 ;
        RECT 4.240 3.350 4.500 3.735 ;
        RECT 4.240 3.725 4.500 4.365 ;
        RECT 4.700 1.075 4.960 1.715 ;
        RECT 4.700 1.705 4.960 2.090 ;
        RECT 4.700 1.900 8.640 2.090 ;
        RECT 5.160 3.350 5.420 3.735 ;
        RECT 5.160 3.350 9.100 3.540 ;
        RECT 5.160 3.725 5.420 4.365 ;
        RECT 5.620 1.075 5.880 1.715 ;
        RECT 5.620 1.290 8.180 1.480 ;
        RECT 6.080 3.725 6.340 4.365 ;
        RECT 6.080 4.355 6.340 4.655 ;
        RECT 7.000 3.350 7.260 3.735 ;
        RECT 7.000 3.725 7.260 4.365 ;
        RECT 7.920 1.075 8.180 1.715 ;
        RECT 8.380 1.075 8.640 1.715 ;
        RECT 8.380 1.705 8.640 2.090 ;
        RECT 8.380 3.725 8.640 4.365 ;
        RECT 8.380 4.355 8.640 4.655 ;
        RECT 8.840 3.350 9.100 3.735 ;
        RECT 8.840 3.725 9.100 4.365 ;
  END
END dsl_and2_x1
END LIBRARY
