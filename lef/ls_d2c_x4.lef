VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ls_d2c_x4
  CLASS CORE ;
  FOREIGN ls_d2c_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 3.825 0.260 3.995 0.930 ;
        RECT 3.825 0.920 3.995 1.500 ;
      LAYER met1 ;
        RECT 3.765 0.940 4.055 1.530 ;
        RECT 3.765 1.470 4.055 1.870 ;
        RECT 3.765 1.860 4.515 2.120 ;
        RECT 4.225 1.120 4.515 1.710 ;
        RECT 4.225 1.700 4.515 1.870 ;
    END
  END A
  PIN A_N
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
        RECT 1.940 1.075 2.200 1.715 ;
    END
  END A_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
        RECT 0.000 5.200 6.440 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 1.015 ;
        RECT 0.000 4.425 6.440 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.630 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
        RECT 1.005 2.260 1.295 2.850 ;
        RECT 1.925 2.260 2.215 2.850 ;
        RECT 2.845 2.260 3.135 2.850 ;
        RECT 3.765 2.260 4.055 2.850 ;
        RECT 4.685 2.260 4.975 2.850 ;
        RECT 5.605 2.590 5.895 3.180 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 6.440 0.845 ;
        RECT 1.480 0.385 1.740 1.025 ;
        RECT 3.320 0.385 3.580 1.025 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.560700 ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.525 3.045 1.695 4.520 ;
        RECT 1.525 3.940 1.695 4.520 ;
        RECT 1.525 4.510 1.695 5.180 ;
      LAYER met1 ;
        RECT 1.465 3.320 5.435 3.580 ;
        RECT 1.465 3.570 1.755 3.970 ;
        RECT 1.465 3.910 1.755 4.500 ;
        RECT 2.385 3.180 2.675 3.770 ;
        RECT 3.305 3.570 3.595 3.970 ;
        RECT 3.305 3.910 3.595 4.500 ;
        RECT 5.145 3.570 5.435 3.970 ;
        RECT 5.145 3.910 5.435 4.500 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.000 5.355 6.440 5.525 ;
        RECT 0.605 1.700 0.775 3.740 ;
        RECT 0.605 3.730 0.775 4.290 ;
        RECT 1.065 0.260 1.235 0.930 ;
        RECT 1.065 0.920 1.235 1.500 ;
        RECT 1.065 2.290 1.235 2.395 ;
        RECT 1.065 2.385 1.235 3.055 ;
        RECT 1.065 3.655 1.235 4.325 ;
        RECT 1.525 1.115 1.695 1.785 ;
        RECT 1.985 2.290 2.155 2.395 ;
        RECT 1.985 2.385 2.155 3.055 ;
        RECT 1.985 3.655 2.155 4.325 ;
        RECT 2.445 1.115 2.615 1.785 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.445 3.045 2.615 3.740 ;
        RECT 2.445 4.510 2.615 5.180 ;
        RECT 2.445 5.170 2.615 5.440 ;
        RECT 2.905 0.260 3.075 0.930 ;
        RECT 2.905 0.920 3.075 1.500 ;
        RECT 2.905 2.290 3.075 2.395 ;
        RECT 2.905 2.385 3.075 3.055 ;
        RECT 2.905 3.655 3.075 4.325 ;
        RECT 3.365 1.115 3.535 1.785 ;
        RECT 3.365 3.940 3.535 4.520 ;
        RECT 3.365 4.510 3.535 5.180 ;
        RECT 3.825 2.290 3.995 2.395 ;
        RECT 3.825 2.385 3.995 3.055 ;
        RECT 3.825 3.655 3.995 4.325 ;
        RECT 4.285 1.115 4.455 1.785 ;
        RECT 4.285 2.385 4.455 3.055 ;
        RECT 4.285 3.045 4.455 4.290 ;
        RECT 4.285 4.510 4.455 5.180 ;
        RECT 4.285 5.170 4.455 5.440 ;
        RECT 4.745 2.290 4.915 2.395 ;
        RECT 4.745 2.385 4.915 3.055 ;
        RECT 4.745 3.655 4.915 4.325 ;
        RECT 5.205 1.150 5.375 2.395 ;
        RECT 5.205 2.385 5.375 3.055 ;
        RECT 5.205 3.940 5.375 4.520 ;
        RECT 5.205 4.510 5.375 5.180 ;
        RECT 5.665 1.115 5.835 1.785 ;
        RECT 5.665 2.385 5.835 3.055 ;
        RECT 5.665 3.045 5.835 3.150 ;
      LAYER met1 ;
        RECT 0.545 1.670 0.835 2.260 ;
        RECT 0.545 1.860 2.675 2.120 ;
        RECT 0.545 3.730 0.835 4.320 ;
        RECT 0.560 3.725 0.820 4.365 ;
        RECT 1.005 0.940 1.295 1.530 ;
        RECT 1.005 1.470 1.295 1.870 ;
        RECT 1.005 3.730 1.295 4.320 ;
        RECT 1.020 3.725 1.280 4.365 ;
        RECT 1.465 0.385 1.755 1.710 ;
        RECT 1.465 1.120 1.755 1.710 ;
        RECT 1.480 0.385 1.740 1.025 ;
        RECT 1.925 3.730 2.215 4.320 ;
        RECT 1.940 3.725 2.200 4.365 ;
        RECT 2.385 1.120 2.675 1.710 ;
        RECT 2.385 1.700 2.675 1.870 ;
        RECT 2.845 0.940 3.135 1.530 ;
        RECT 2.845 3.730 3.135 4.320 ;
        RECT 2.860 1.075 3.120 1.715 ;
        RECT 2.860 3.725 3.120 4.365 ;
        RECT 3.305 0.385 3.595 1.710 ;
        RECT 3.305 1.120 3.595 1.710 ;
        RECT 3.320 0.385 3.580 1.025 ;
        RECT 3.765 3.730 4.055 4.320 ;
        RECT 3.780 3.725 4.040 4.365 ;
        RECT 4.225 3.730 4.515 4.320 ;
        RECT 4.240 3.725 4.500 4.365 ;
        RECT 4.685 3.730 4.975 4.320 ;
        RECT 4.700 3.725 4.960 4.365 ;
        RECT 5.145 1.120 5.435 1.710 ;
        RECT 5.160 1.075 5.420 1.715 ;
        RECT 5.605 1.120 5.895 1.710 ;
        RECT 5.620 1.075 5.880 1.715 ;
      LAYER met2 ;
        RECT 0.560 3.725 0.820 4.365 ;
        RECT 0.560 3.960 4.960 4.150 ;
        RECT 1.020 3.725 1.280 4.365 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 1.940 1.705 2.200 2.090 ;
        RECT 1.940 1.900 5.880 2.090 ;
        RECT 1.940 3.725 2.200 4.365 ;
        RECT 2.860 1.075 3.120 1.715 ;
        RECT 2.860 1.290 5.420 1.480 ;
        RECT 2.860 3.725 3.120 4.365 ;
        RECT 3.780 3.725 4.040 4.365 ;
        RECT 4.240 3.725 4.500 4.365 ;
        RECT 4.700 3.725 4.960 4.365 ;
        RECT 5.160 1.075 5.420 1.715 ;
        RECT 5.620 1.075 5.880 1.715 ;
        RECT 5.620 1.705 5.880 2.090 ;
  END
END ls_d2c_x4
END LIBRARY
