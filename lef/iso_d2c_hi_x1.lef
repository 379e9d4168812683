VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO iso_d2c_hi_x1
  CLASS CORE ;
  FOREIGN iso_d2c_hi_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 5.440 ;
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
        RECT 0.605 0.920 0.775 1.710 ;
        RECT 0.605 1.700 0.775 3.740 ;
      LAYER met1 ;
        RECT 0.545 3.180 0.835 3.770 ;
        RECT 0.545 3.320 3.135 3.580 ;
        RECT 2.845 3.570 3.135 3.740 ;
        RECT 2.845 3.730 3.135 4.320 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 3.655 1.695 4.325 ;
      LAYER met1 ;
        RECT 1.465 3.730 1.755 4.320 ;
        RECT 1.480 3.725 1.740 4.365 ;
    END
  END A_N
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.208500 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.115 3.995 1.785 ;
      LAYER met1 ;
        RECT 3.765 1.120 4.055 1.710 ;
        RECT 3.765 1.700 4.055 1.870 ;
        RECT 3.765 1.860 4.975 2.120 ;
        RECT 4.685 1.120 4.975 1.710 ;
        RECT 4.685 1.700 4.975 1.870 ;
    END
  END SLEEP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
        RECT 0.000 5.200 6.900 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 1.015 ;
        RECT 0.000 4.425 6.900 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.090 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.900 2.960 ;
        RECT 1.005 2.260 1.295 2.850 ;
        RECT 1.925 2.260 2.215 2.850 ;
        RECT 2.845 2.260 3.135 2.850 ;
        RECT 3.765 2.590 4.055 3.180 ;
        RECT 5.145 2.260 5.435 2.850 ;
        RECT 6.065 2.260 6.355 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 6.900 0.845 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 2.860 0.385 3.120 1.025 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.560700 ;
    PORT
      LAYER li1 ;
        RECT 5.665 2.385 5.835 3.055 ;
        RECT 5.665 3.045 5.835 4.520 ;
        RECT 5.665 4.495 5.835 5.025 ;
        RECT 5.665 4.510 5.835 5.180 ;
      LAYER met1 ;
        RECT 5.605 4.465 5.895 5.055 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.000 5.355 6.900 5.525 ;
        RECT 1.065 1.115 1.235 1.785 ;
        RECT 1.065 2.290 1.235 2.395 ;
        RECT 1.065 2.385 1.235 3.055 ;
        RECT 1.525 0.260 1.695 0.930 ;
        RECT 1.525 0.920 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.985 2.290 2.155 2.395 ;
        RECT 1.985 2.385 2.155 3.055 ;
        RECT 2.445 0.260 2.615 0.930 ;
        RECT 2.445 0.920 2.615 1.500 ;
        RECT 2.445 0.920 2.615 2.395 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.445 3.045 2.615 4.290 ;
        RECT 2.905 1.115 3.075 1.785 ;
        RECT 2.905 2.290 3.075 2.395 ;
        RECT 2.905 2.385 3.075 3.055 ;
        RECT 2.905 3.655 3.075 4.325 ;
        RECT 3.365 0.260 3.535 0.930 ;
        RECT 3.365 0.920 3.535 1.710 ;
        RECT 3.365 1.700 3.535 3.740 ;
        RECT 3.365 3.730 3.535 4.290 ;
        RECT 3.825 2.385 3.995 3.055 ;
        RECT 3.825 3.045 3.995 3.150 ;
        RECT 3.825 4.510 3.995 5.180 ;
        RECT 3.825 5.170 3.995 5.440 ;
        RECT 4.285 0.260 4.455 0.930 ;
        RECT 4.285 0.920 4.455 2.395 ;
        RECT 4.285 2.385 4.455 3.055 ;
        RECT 4.285 3.045 4.455 3.665 ;
        RECT 4.285 3.655 4.455 4.325 ;
        RECT 4.745 0.000 4.915 0.270 ;
        RECT 4.745 0.260 4.915 0.930 ;
        RECT 4.745 1.115 4.915 1.785 ;
        RECT 4.745 4.510 4.915 5.180 ;
        RECT 5.205 2.290 5.375 2.395 ;
        RECT 5.205 2.385 5.375 3.055 ;
        RECT 5.205 3.655 5.375 4.325 ;
        RECT 5.665 1.115 5.835 1.785 ;
        RECT 6.125 2.290 6.295 2.395 ;
        RECT 6.125 2.385 6.295 3.055 ;
        RECT 6.125 3.655 6.295 4.325 ;
      LAYER met1 ;
        RECT 1.005 0.385 1.295 1.710 ;
        RECT 1.005 1.120 1.295 1.710 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 2.385 0.940 2.675 1.530 ;
        RECT 2.385 3.730 2.675 4.320 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.400 3.725 2.660 4.365 ;
        RECT 2.845 0.385 3.135 1.710 ;
        RECT 2.845 1.120 3.135 1.710 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 3.305 3.730 3.595 4.320 ;
        RECT 3.320 3.725 3.580 4.365 ;
        RECT 4.225 3.320 6.355 3.580 ;
        RECT 4.225 3.570 4.515 3.740 ;
        RECT 4.225 3.730 4.515 4.320 ;
        RECT 5.145 3.730 5.435 4.320 ;
        RECT 5.160 3.725 5.420 4.365 ;
        RECT 5.605 1.120 5.895 1.710 ;
        RECT 5.620 1.075 5.880 1.715 ;
        RECT 6.065 3.570 6.355 3.740 ;
        RECT 6.065 3.730 6.355 4.320 ;
      LAYER met2 ;
        RECT 1.480 3.350 1.740 3.735 ;
        RECT 1.480 3.350 3.580 3.540 ;
        RECT 1.480 3.725 1.740 4.365 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.400 1.290 5.880 1.480 ;
        RECT 2.400 3.725 2.660 4.365 ;
        RECT 2.400 4.355 2.660 4.655 ;
        RECT 2.400 4.515 5.420 4.655 ;
        RECT 3.320 3.350 3.580 3.735 ;
        RECT 3.320 3.725 3.580 4.365 ;
        RECT 5.160 3.725 5.420 4.365 ;
        RECT 5.160 4.355 5.420 4.655 ;
        RECT 5.620 1.075 5.880 1.715 ;
  END
END iso_d2c_hi_x1
END LIBRARY
