VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_term
  CLASS CORE ;
  FOREIGN dsl_term ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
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
        RECT 0.545 3.320 2.675 3.580 ;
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
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
        RECT 0.000 5.200 4.140 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.015 ;
        RECT 0.000 4.425 4.140 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
        RECT 1.005 2.260 1.295 2.850 ;
        RECT 1.925 2.260 2.215 2.850 ;
        RECT 2.845 2.260 3.135 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 4.140 0.845 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 2.860 0.385 3.120 1.025 ;
    END
  END VREF
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.000 5.355 4.140 5.525 ;
        RECT 1.065 1.115 1.235 1.785 ;
        RECT 1.065 2.290 1.235 2.395 ;
        RECT 1.065 2.385 1.235 3.055 ;
        RECT 1.525 0.260 1.695 0.930 ;
        RECT 1.525 0.920 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.985 2.290 2.155 2.395 ;
        RECT 1.985 2.385 2.155 3.055 ;
        RECT 2.445 0.260 2.615 0.930 ;
        RECT 2.445 0.920 2.615 2.395 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.445 3.655 2.615 4.325 ;
        RECT 2.905 1.115 3.075 1.785 ;
        RECT 2.905 2.290 3.075 2.395 ;
        RECT 2.905 2.385 3.075 3.055 ;
        RECT 3.365 0.260 3.535 0.930 ;
        RECT 3.365 0.920 3.535 1.710 ;
        RECT 3.365 1.700 3.535 3.740 ;
        RECT 3.365 3.730 3.535 4.290 ;
      LAYER met1 ;
        RECT 1.005 0.385 1.295 1.710 ;
        RECT 1.005 1.120 1.295 1.710 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 2.845 0.385 3.135 1.710 ;
        RECT 2.845 1.120 3.135 1.710 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 3.305 3.730 3.595 4.320 ;
        RECT 3.320 3.725 3.580 4.365 ;
      LAYER met2 ;
        RECT 1.480 3.725 1.740 4.365 ;
        RECT 1.480 3.960 3.580 4.150 ;
        RECT 3.320 3.725 3.580 4.365 ;
  END
END dsl_term
END LIBRARY
