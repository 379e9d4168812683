VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO vref_gen
  CLASS CORE ;
  FOREIGN vref_gen ;
  ORIGIN 0.000 0.000 ;
  SIZE 74.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 74.980 0.240 ;
        RECT 0.000 5.200 74.980 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 74.980 2.960 ;
        RECT 41.645 0.805 42.295 1.035 ;
        RECT 41.645 0.805 42.295 2.720 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 74.980 0.845 ;
        RECT 63.650 0.560 64.290 0.820 ;
        RECT 71.905 0.560 72.545 0.820 ;
        RECT 74.160 0.535 74.420 3.970 ;
        RECT 74.160 3.415 74.420 4.055 ;
    END
  END VREF
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 74.980 0.085 ;
        RECT 0.000 5.355 74.980 5.525 ;
        RECT 0.650 0.745 2.730 1.695 ;
        RECT 0.650 0.745 42.970 1.095 ;
        RECT 0.650 1.345 2.730 1.695 ;
        RECT 0.650 1.345 2.810 1.695 ;
        RECT 0.650 1.945 2.730 2.895 ;
        RECT 0.650 1.945 2.970 2.295 ;
        RECT 0.650 2.545 2.730 2.895 ;
        RECT 0.650 2.545 2.810 2.895 ;
        RECT 0.650 3.145 2.730 4.095 ;
        RECT 0.650 3.145 2.970 3.495 ;
        RECT 0.650 3.745 2.730 4.095 ;
        RECT 0.650 3.745 2.810 4.095 ;
        RECT 0.890 1.945 3.050 2.295 ;
        RECT 0.890 3.145 3.050 3.495 ;
        RECT 0.890 4.345 3.050 4.695 ;
        RECT 0.970 4.345 2.970 5.440 ;
        RECT 40.890 0.745 43.050 1.095 ;
        RECT 62.650 1.345 64.810 1.695 ;
        RECT 62.650 2.545 64.810 2.895 ;
        RECT 62.650 3.745 64.810 4.095 ;
        RECT 62.730 1.345 65.050 1.695 ;
        RECT 62.730 2.545 65.050 2.895 ;
        RECT 62.730 3.745 65.050 4.095 ;
        RECT 62.890 0.745 65.050 1.095 ;
        RECT 62.890 1.945 65.050 2.295 ;
        RECT 62.890 3.145 65.050 3.495 ;
        RECT 62.890 4.345 65.050 4.695 ;
        RECT 62.970 1.345 65.050 2.295 ;
        RECT 62.970 1.945 65.050 2.295 ;
        RECT 62.970 2.545 65.050 3.495 ;
        RECT 62.970 3.145 65.050 3.495 ;
        RECT 62.970 3.745 65.050 4.695 ;
        RECT 62.970 4.345 65.050 4.695 ;
        RECT 66.065 0.000 71.835 0.665 ;
        RECT 66.065 4.735 71.835 5.440 ;
        RECT 72.140 0.700 72.310 2.050 ;
        RECT 73.285 4.495 73.455 5.025 ;
        RECT 73.285 4.510 73.455 5.180 ;
        RECT 73.745 0.000 73.915 1.110 ;
        RECT 73.745 3.655 73.915 4.325 ;
        RECT 74.205 4.495 74.375 5.025 ;
        RECT 74.205 4.510 74.375 5.180 ;
      LAYER met1 ;
        RECT 63.405 3.805 64.055 4.035 ;
        RECT 63.405 3.805 64.055 4.760 ;
        RECT 63.405 4.465 73.515 4.760 ;
        RECT 63.645 0.560 64.295 1.035 ;
        RECT 63.645 0.805 64.295 1.035 ;
        RECT 63.650 0.560 64.290 0.820 ;
        RECT 71.905 0.560 72.545 0.820 ;
        RECT 72.110 0.560 72.340 1.375 ;
        RECT 73.225 4.465 73.515 5.055 ;
        RECT 73.685 3.730 73.975 4.320 ;
        RECT 73.685 3.730 74.435 4.320 ;
        RECT 74.145 3.730 74.435 5.055 ;
        RECT 74.145 4.465 74.435 5.055 ;
        RECT 74.160 3.415 74.420 4.055 ;
  END
END vref_gen
END LIBRARY
