VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_term
  CLASS CORE ;
  FOREIGN dsl_term ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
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
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
        RECT 0.000 5.200 5.060 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 1.015 ;
        RECT 0.000 4.425 5.060 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.250 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
        RECT 0.545 2.260 0.835 2.850 ;
        RECT 2.385 2.260 2.675 2.850 ;
        RECT 4.225 2.260 4.515 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 5.060 0.845 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 3.780 0.385 4.040 1.025 ;
    END
  END VREF
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.000 5.355 5.060 5.525 ;
        RECT 0.605 2.290 0.775 2.395 ;
        RECT 0.605 2.385 0.775 3.055 ;
        RECT 1.065 1.115 1.235 1.785 ;
        RECT 1.525 0.260 1.695 0.930 ;
        RECT 1.525 0.920 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.525 3.045 1.695 4.325 ;
        RECT 1.985 1.115 2.155 1.785 ;
        RECT 2.445 2.290 2.615 2.395 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.905 1.115 3.075 1.785 ;
        RECT 3.365 0.260 3.535 0.930 ;
        RECT 3.365 0.920 3.535 2.395 ;
        RECT 3.365 2.385 3.535 3.055 ;
        RECT 3.365 3.045 3.535 4.325 ;
        RECT 3.825 1.115 3.995 1.785 ;
        RECT 4.285 2.290 4.455 2.395 ;
        RECT 4.285 2.385 4.455 3.055 ;
      LAYER met1 ;
        RECT 1.005 0.385 1.295 1.710 ;
        RECT 1.005 1.120 1.295 1.710 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 1.925 1.120 2.215 1.710 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 3.765 0.385 4.055 1.710 ;
        RECT 3.765 1.120 4.055 1.710 ;
        RECT 3.780 0.385 4.040 1.025 ;
      LAYER met2 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 2.070 1.290 4.370 1.480 ;
        RECT 4.240 1.075 4.500 1.715 ;
  END
END dsl_term
END LIBRARY
