VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO iso_d2c_lo_x1
  CLASS CORE ;
  FOREIGN iso_d2c_lo_x1 ;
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
        RECT 1.985 0.260 2.155 0.930 ;
        RECT 1.985 0.920 2.155 1.710 ;
        RECT 1.985 1.700 2.155 3.740 ;
      LAYER met1 ;
        RECT 1.925 3.180 2.215 3.770 ;
        RECT 1.925 3.320 2.675 3.580 ;
        RECT 2.385 3.570 2.675 3.740 ;
        RECT 2.385 3.730 2.675 4.320 ;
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
        RECT 4.285 1.115 4.455 1.785 ;
      LAYER met1 ;
        RECT 4.225 1.120 4.515 1.710 ;
        RECT 4.225 1.700 4.515 1.870 ;
        RECT 4.225 1.860 5.895 2.120 ;
        RECT 5.605 1.670 5.895 2.260 ;
    END
  END SLEEP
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
        RECT 0.545 2.260 0.835 2.850 ;
        RECT 1.465 2.260 1.755 2.850 ;
        RECT 2.385 2.260 2.675 2.850 ;
        RECT 3.305 2.260 3.595 2.850 ;
        RECT 4.225 2.590 4.515 3.180 ;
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
    ANTENNADIFFAREA 0.422900 ;
    PORT
      LAYER li1 ;
        RECT 5.205 2.385 5.375 3.055 ;
        RECT 5.205 3.045 5.375 4.520 ;
        RECT 5.205 4.495 5.375 5.025 ;
        RECT 5.205 4.510 5.375 5.180 ;
      LAYER met1 ;
        RECT 5.145 4.465 5.435 5.055 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.000 5.355 6.440 5.525 ;
        RECT 0.605 2.290 0.775 2.395 ;
        RECT 0.605 2.385 0.775 3.055 ;
        RECT 1.065 0.260 1.235 0.930 ;
        RECT 1.065 0.920 1.235 2.395 ;
        RECT 1.065 2.385 1.235 3.055 ;
        RECT 1.525 1.115 1.695 1.785 ;
        RECT 1.525 2.290 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 2.445 2.290 2.615 2.395 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.445 3.655 2.615 4.325 ;
        RECT 2.905 0.260 3.075 0.930 ;
        RECT 2.905 0.920 3.075 1.500 ;
        RECT 2.905 0.920 3.075 2.395 ;
        RECT 2.905 2.385 3.075 3.055 ;
        RECT 2.905 3.045 3.075 3.740 ;
        RECT 3.365 1.115 3.535 1.785 ;
        RECT 3.365 2.290 3.535 2.395 ;
        RECT 3.365 2.385 3.535 3.055 ;
        RECT 3.825 0.260 3.995 0.930 ;
        RECT 3.825 0.920 3.995 1.710 ;
        RECT 3.825 1.700 3.995 3.740 ;
        RECT 3.825 3.730 3.995 4.290 ;
        RECT 4.285 2.385 4.455 3.055 ;
        RECT 4.285 3.045 4.455 3.150 ;
        RECT 4.745 2.385 4.915 3.055 ;
        RECT 4.745 3.655 4.915 4.325 ;
        RECT 4.745 4.510 4.915 5.180 ;
        RECT 4.745 5.170 4.915 5.440 ;
        RECT 5.205 1.115 5.375 1.785 ;
        RECT 5.665 1.700 5.835 3.740 ;
        RECT 5.665 3.655 5.835 4.325 ;
        RECT 5.665 3.665 5.835 3.730 ;
        RECT 5.665 4.510 5.835 5.180 ;
        RECT 5.665 5.170 5.835 5.440 ;
      LAYER met1 ;
        RECT 1.465 0.385 1.755 1.710 ;
        RECT 1.465 1.120 1.755 1.710 ;
        RECT 1.480 0.385 1.740 1.025 ;
        RECT 2.845 0.940 3.135 1.530 ;
        RECT 2.845 3.180 3.135 3.770 ;
        RECT 2.845 3.320 4.975 3.580 ;
        RECT 2.860 1.075 3.120 1.715 ;
        RECT 3.305 0.385 3.595 1.710 ;
        RECT 3.305 1.120 3.595 1.710 ;
        RECT 3.320 0.385 3.580 1.025 ;
        RECT 3.765 3.730 4.055 4.320 ;
        RECT 3.780 3.725 4.040 4.365 ;
        RECT 4.685 3.570 4.975 3.740 ;
        RECT 4.685 3.730 4.975 4.320 ;
        RECT 5.145 1.120 5.435 1.710 ;
        RECT 5.160 1.075 5.420 1.715 ;
      LAYER met2 ;
        RECT 1.480 3.725 1.740 4.365 ;
        RECT 1.480 3.960 4.040 4.150 ;
        RECT 2.860 1.075 3.120 1.715 ;
        RECT 2.860 1.290 5.420 1.480 ;
        RECT 3.780 3.725 4.040 4.365 ;
        RECT 5.160 1.075 5.420 1.715 ;
  END
END iso_d2c_lo_x1
END LIBRARY
