VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO vref_sw
  CLASS CORE ;
  FOREIGN vref_sw ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.354000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 3.655 0.775 4.325 ;
      LAYER met1 ;
        RECT 0.545 3.320 3.135 3.580 ;
        RECT 0.545 3.570 0.835 3.740 ;
        RECT 0.545 3.730 0.835 4.320 ;
        RECT 1.465 3.570 1.755 3.740 ;
        RECT 1.465 3.730 1.755 4.320 ;
        RECT 2.385 3.570 2.675 3.740 ;
        RECT 2.385 3.730 2.675 4.320 ;
        RECT 2.845 3.180 3.135 3.770 ;
    END
  END SLEEP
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
        RECT 2.385 2.260 2.675 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.140 0.535 3.680 0.845 ;
        RECT 2.400 0.385 2.660 1.025 ;
        RECT 2.400 0.470 2.660 1.100 ;
    END
  END VREF
  PIN VREF_IN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 2.000 0.845 ;
        RECT 1.020 1.075 1.280 1.715 ;
        RECT 1.020 1.290 1.740 1.480 ;
        RECT 1.480 0.385 1.740 1.025 ;
        RECT 1.480 0.470 1.740 1.100 ;
        RECT 1.480 1.075 1.740 1.715 ;
    END
  END VREF_IN
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.000 5.355 3.680 5.525 ;
        RECT 0.605 1.700 0.775 2.395 ;
        RECT 0.605 2.385 0.775 3.055 ;
        RECT 1.065 1.150 1.235 2.395 ;
        RECT 1.065 2.385 1.235 3.055 ;
        RECT 1.525 0.260 1.695 0.930 ;
        RECT 1.525 0.920 1.695 1.500 ;
        RECT 1.525 0.920 1.695 1.500 ;
        RECT 1.525 3.655 1.695 4.325 ;
        RECT 1.525 4.510 1.695 5.180 ;
        RECT 1.525 5.170 1.695 5.440 ;
        RECT 1.985 1.115 2.155 1.785 ;
        RECT 1.985 1.775 2.155 2.395 ;
        RECT 1.985 2.385 2.155 3.055 ;
        RECT 1.985 3.045 2.155 4.520 ;
        RECT 1.985 4.510 2.155 5.180 ;
        RECT 2.445 0.260 2.615 0.930 ;
        RECT 2.445 0.920 2.615 1.500 ;
        RECT 2.445 0.920 2.615 1.500 ;
        RECT 2.445 2.290 2.615 2.395 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.445 3.655 2.615 4.325 ;
        RECT 2.905 0.000 3.075 0.270 ;
        RECT 2.905 0.260 3.075 0.930 ;
        RECT 2.905 1.115 3.075 1.785 ;
        RECT 2.905 1.700 3.075 3.740 ;
        RECT 2.905 1.710 3.075 1.775 ;
      LAYER met1 ;
        RECT 0.545 1.670 0.835 2.260 ;
        RECT 0.545 1.860 2.675 2.120 ;
        RECT 1.005 1.120 1.295 1.710 ;
        RECT 1.020 1.075 1.280 1.715 ;
        RECT 1.465 0.940 1.755 1.530 ;
        RECT 1.465 0.940 1.755 1.530 ;
        RECT 1.480 0.385 1.740 1.025 ;
        RECT 1.480 0.470 1.740 0.980 ;
        RECT 1.480 1.075 1.740 1.715 ;
        RECT 2.385 0.940 2.675 1.530 ;
        RECT 2.385 0.940 2.675 1.530 ;
        RECT 2.385 1.470 2.675 1.870 ;
        RECT 2.400 0.385 2.660 1.025 ;
        RECT 2.400 0.470 2.660 0.980 ;
  END
END vref_sw
END LIBRARY
