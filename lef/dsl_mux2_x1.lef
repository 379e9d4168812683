VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_mux2_x1
  CLASS CORE ;
  FOREIGN dsl_mux2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.020 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A0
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
        RECT 1.465 1.860 2.215 2.120 ;
        RECT 1.925 1.120 2.215 1.710 ;
        RECT 1.925 1.700 2.215 1.870 ;
    END
  END A0
  PIN A0_N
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
        RECT 3.305 1.470 3.595 1.870 ;
        RECT 3.305 1.860 4.055 2.120 ;
        RECT 3.765 1.670 4.055 2.260 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.260 14.575 0.930 ;
        RECT 14.405 0.920 14.575 1.500 ;
      LAYER met1 ;
        RECT 14.345 0.940 14.635 1.530 ;
        RECT 14.345 1.470 14.635 1.870 ;
        RECT 14.345 1.860 15.095 2.120 ;
        RECT 14.805 1.120 15.095 1.710 ;
        RECT 14.805 1.700 15.095 1.870 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    PORT
      LAYER li1 ;
        RECT 14.405 3.655 14.575 4.325 ;
      LAYER met1 ;
        RECT 14.345 3.320 16.475 3.580 ;
        RECT 14.345 3.570 14.635 3.740 ;
        RECT 14.345 3.730 14.635 4.320 ;
        RECT 16.185 3.180 16.475 3.770 ;
    END
  END A1_N
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.260 4.455 0.930 ;
        RECT 4.285 0.920 4.455 1.710 ;
        RECT 4.285 1.700 4.455 3.740 ;
      LAYER met1 ;
        RECT 4.225 3.180 4.515 3.770 ;
        RECT 4.225 3.320 6.355 3.580 ;
        RECT 6.065 3.570 6.355 3.740 ;
        RECT 6.065 3.730 6.355 4.320 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    PORT
      LAYER li1 ;
        RECT 5.205 3.655 5.375 4.325 ;
      LAYER met1 ;
        RECT 5.145 3.730 5.435 4.320 ;
        RECT 5.160 3.725 5.420 4.365 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 17.020 0.240 ;
        RECT 0.000 5.200 17.020 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 17.020 2.960 ;
        RECT 1.465 2.260 1.755 2.850 ;
        RECT 2.385 2.260 2.675 2.850 ;
        RECT 3.305 2.260 3.595 2.850 ;
        RECT 4.685 2.260 4.975 2.850 ;
        RECT 5.605 2.260 5.895 2.850 ;
        RECT 6.525 2.260 6.815 2.850 ;
        RECT 7.905 2.260 8.195 2.850 ;
        RECT 13.425 2.260 13.715 2.850 ;
        RECT 14.345 2.260 14.635 2.850 ;
        RECT 15.265 2.260 15.555 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 17.020 0.845 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 4.700 0.385 4.960 1.025 ;
        RECT 6.540 0.385 6.800 1.025 ;
        RECT 13.900 0.385 14.160 1.025 ;
        RECT 15.740 0.385 16.000 1.025 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.312700 ;
    PORT
      LAYER li1 ;
        RECT 8.885 3.940 9.055 4.520 ;
        RECT 8.885 4.510 9.055 5.180 ;
      LAYER met1 ;
        RECT 8.825 3.320 12.795 3.580 ;
        RECT 8.825 3.570 9.115 3.970 ;
        RECT 8.825 3.910 9.115 4.500 ;
        RECT 12.505 3.570 12.795 3.970 ;
        RECT 12.505 3.910 12.795 4.500 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.454300 ;
    PORT
      LAYER li1 ;
        RECT 10.725 4.510 10.895 5.180 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 17.020 0.085 ;
        RECT 0.000 5.355 17.020 5.525 ;
        RECT 0.605 0.260 0.775 0.930 ;
        RECT 0.605 0.920 0.775 1.710 ;
        RECT 0.605 1.700 0.775 3.740 ;
        RECT 0.605 3.730 0.775 4.290 ;
        RECT 1.065 1.115 1.235 1.785 ;
        RECT 1.525 2.290 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.985 1.115 2.155 1.785 ;
        RECT 1.985 2.385 2.155 3.055 ;
        RECT 1.985 3.045 2.155 4.290 ;
        RECT 2.445 0.260 2.615 0.930 ;
        RECT 2.445 0.920 2.615 1.500 ;
        RECT 2.445 2.290 2.615 2.395 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.905 1.115 3.075 1.785 ;
        RECT 2.905 2.385 3.075 3.055 ;
        RECT 2.905 3.045 3.075 4.290 ;
        RECT 3.365 2.290 3.535 2.395 ;
        RECT 3.365 2.385 3.535 3.055 ;
        RECT 3.365 3.655 3.535 4.325 ;
        RECT 3.825 1.700 3.995 3.740 ;
        RECT 4.745 1.115 4.915 1.785 ;
        RECT 4.745 2.290 4.915 2.395 ;
        RECT 4.745 2.385 4.915 3.055 ;
        RECT 5.205 0.260 5.375 0.930 ;
        RECT 5.205 0.920 5.375 1.500 ;
        RECT 5.205 0.920 5.375 2.395 ;
        RECT 5.205 2.385 5.375 3.055 ;
        RECT 5.665 2.290 5.835 2.395 ;
        RECT 5.665 2.385 5.835 3.055 ;
        RECT 6.125 0.260 6.295 0.930 ;
        RECT 6.125 0.920 6.295 1.500 ;
        RECT 6.125 0.920 6.295 2.395 ;
        RECT 6.125 2.385 6.295 3.055 ;
        RECT 6.125 3.655 6.295 4.325 ;
        RECT 6.585 1.115 6.755 1.785 ;
        RECT 6.585 2.290 6.755 2.395 ;
        RECT 6.585 2.385 6.755 3.055 ;
        RECT 7.045 0.260 7.215 0.930 ;
        RECT 7.045 0.920 7.215 1.710 ;
        RECT 7.045 1.700 7.215 3.740 ;
        RECT 7.045 3.730 7.215 4.290 ;
        RECT 7.795 0.000 8.305 0.690 ;
        RECT 7.795 4.750 8.305 5.440 ;
        RECT 7.965 1.565 8.135 3.875 ;
        RECT 8.885 0.000 9.055 0.270 ;
        RECT 8.885 0.260 9.055 0.930 ;
        RECT 9.345 1.115 9.515 1.785 ;
        RECT 9.345 3.655 9.515 4.325 ;
        RECT 9.805 0.260 9.975 0.930 ;
        RECT 9.805 0.920 9.975 1.710 ;
        RECT 9.805 1.700 9.975 3.740 ;
        RECT 9.805 3.730 9.975 4.520 ;
        RECT 9.805 4.510 9.975 5.180 ;
        RECT 10.265 3.655 10.435 4.325 ;
        RECT 10.725 0.000 10.895 0.270 ;
        RECT 10.725 0.260 10.895 0.930 ;
        RECT 10.725 1.150 10.895 1.710 ;
        RECT 10.725 1.700 10.895 3.740 ;
        RECT 10.725 3.730 10.895 4.290 ;
        RECT 11.185 1.115 11.355 1.785 ;
        RECT 11.185 3.655 11.355 4.325 ;
        RECT 11.645 0.260 11.815 0.930 ;
        RECT 11.645 0.920 11.815 1.710 ;
        RECT 11.645 1.700 11.815 3.740 ;
        RECT 11.645 3.730 11.815 4.520 ;
        RECT 11.645 4.510 11.815 5.180 ;
        RECT 12.105 1.150 12.275 1.710 ;
        RECT 12.105 1.700 12.275 3.740 ;
        RECT 12.105 3.655 12.275 4.325 ;
        RECT 12.105 3.665 12.275 3.730 ;
        RECT 12.565 3.940 12.735 4.520 ;
        RECT 12.565 4.510 12.735 5.180 ;
        RECT 13.025 1.700 13.195 3.740 ;
        RECT 13.025 3.730 13.195 4.290 ;
        RECT 13.485 0.260 13.655 0.930 ;
        RECT 13.485 0.920 13.655 1.500 ;
        RECT 13.485 2.290 13.655 2.395 ;
        RECT 13.485 2.385 13.655 3.055 ;
        RECT 13.945 1.115 14.115 1.785 ;
        RECT 13.945 2.385 14.115 3.055 ;
        RECT 13.945 3.045 14.115 4.290 ;
        RECT 14.405 2.290 14.575 2.395 ;
        RECT 14.405 2.385 14.575 3.055 ;
        RECT 14.865 1.115 15.035 1.785 ;
        RECT 14.865 2.385 15.035 3.055 ;
        RECT 14.865 3.045 15.035 4.290 ;
        RECT 15.325 0.260 15.495 0.930 ;
        RECT 15.325 0.920 15.495 1.500 ;
        RECT 15.325 2.290 15.495 2.395 ;
        RECT 15.325 2.385 15.495 3.055 ;
        RECT 15.785 1.115 15.955 1.785 ;
        RECT 16.245 0.260 16.415 0.930 ;
        RECT 16.245 0.920 16.415 1.710 ;
        RECT 16.245 1.700 16.415 3.740 ;
      LAYER met1 ;
        RECT 0.545 3.730 0.835 4.320 ;
        RECT 0.560 3.725 0.820 4.365 ;
        RECT 1.005 0.385 1.295 1.710 ;
        RECT 1.005 1.120 1.295 1.710 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 1.925 3.730 2.215 4.320 ;
        RECT 1.940 3.725 2.200 4.365 ;
        RECT 2.385 0.940 2.675 1.530 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.845 0.385 3.135 1.710 ;
        RECT 2.845 1.120 3.135 1.710 ;
        RECT 2.845 3.730 3.135 4.320 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 2.860 3.725 3.120 4.365 ;
        RECT 3.305 3.320 4.055 3.580 ;
        RECT 3.305 3.570 3.595 3.740 ;
        RECT 3.305 3.730 3.595 4.320 ;
        RECT 3.765 3.180 4.055 3.770 ;
        RECT 4.685 0.385 4.975 1.710 ;
        RECT 4.685 1.120 4.975 1.710 ;
        RECT 4.700 0.385 4.960 1.025 ;
        RECT 5.145 0.940 5.435 1.530 ;
        RECT 5.145 1.470 5.435 1.870 ;
        RECT 5.145 1.860 11.415 2.120 ;
        RECT 6.065 0.940 6.355 1.530 ;
        RECT 6.080 1.075 6.340 1.715 ;
        RECT 6.525 0.385 6.815 1.710 ;
        RECT 6.525 1.120 6.815 1.710 ;
        RECT 6.540 0.385 6.800 1.025 ;
        RECT 6.985 3.730 7.275 4.320 ;
        RECT 7.000 3.725 7.260 4.365 ;
        RECT 9.285 1.120 9.575 1.710 ;
        RECT 9.285 3.730 9.575 4.320 ;
        RECT 9.300 1.075 9.560 1.715 ;
        RECT 9.300 3.725 9.560 4.365 ;
        RECT 10.205 3.730 10.495 4.320 ;
        RECT 10.220 3.725 10.480 4.365 ;
        RECT 10.665 1.120 10.955 1.710 ;
        RECT 10.665 3.730 10.955 4.320 ;
        RECT 10.680 1.075 10.940 1.715 ;
        RECT 10.680 3.725 10.940 4.365 ;
        RECT 11.125 1.120 11.415 1.710 ;
        RECT 11.125 1.700 11.415 1.870 ;
        RECT 11.125 3.730 11.415 4.320 ;
        RECT 11.140 3.725 11.400 4.365 ;
        RECT 12.045 1.120 12.335 1.710 ;
        RECT 12.045 3.730 12.335 4.320 ;
        RECT 12.060 1.075 12.320 1.715 ;
        RECT 12.060 3.725 12.320 4.365 ;
        RECT 12.965 1.670 13.255 2.260 ;
        RECT 12.965 1.860 13.715 2.120 ;
        RECT 12.965 3.730 13.255 4.320 ;
        RECT 12.980 3.725 13.240 4.365 ;
        RECT 13.425 0.940 13.715 1.530 ;
        RECT 13.425 1.470 13.715 1.870 ;
        RECT 13.885 0.385 14.175 1.710 ;
        RECT 13.885 1.120 14.175 1.710 ;
        RECT 13.885 3.730 14.175 4.320 ;
        RECT 13.900 0.385 14.160 1.025 ;
        RECT 13.900 3.725 14.160 4.365 ;
        RECT 14.805 3.730 15.095 4.320 ;
        RECT 14.820 3.725 15.080 4.365 ;
        RECT 15.265 0.940 15.555 1.530 ;
        RECT 15.280 1.075 15.540 1.715 ;
        RECT 15.725 0.385 16.015 1.710 ;
        RECT 15.725 1.120 16.015 1.710 ;
        RECT 15.740 0.385 16.000 1.025 ;
      LAYER met2 ;
        RECT 0.560 3.350 0.820 3.735 ;
        RECT 0.560 3.350 10.480 3.540 ;
        RECT 0.560 3.725 0.820 4.365 ;
        RECT 1.940 3.725 2.200 4.365 ;
        RECT 1.940 4.355 2.200 4.655 ;
        RECT 1.940 4.515 10.940 4.655 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.400 1.705 2.660 2.090 ;
        RECT 2.400 1.900 10.940 2.090 ;
        RECT 2.860 3.350 3.120 3.735 ;
        RECT 2.860 3.725 3.120 4.365 ;
        RECT 5.160 3.725 5.420 4.365 ;
        RECT 5.160 3.960 7.260 4.150 ;
        RECT 6.080 1.075 6.340 1.715 ;
        RECT 6.080 1.290 9.560 1.480 ;
        RECT 7.000 3.725 7.260 4.365 ;
        RECT 9.300 1.075 9.560 1.715 ;
        RECT 9.300 3.725 9.560 4.365 ;
        RECT 9.300 4.355 9.560 4.655 ;
        RECT 10.220 3.350 10.480 3.735 ;
        RECT 10.220 3.725 10.480 4.365 ;
        RECT 10.680 1.075 10.940 1.715 ;
        RECT 10.680 1.705 10.940 2.090 ;
        RECT 10.680 3.725 10.940 4.365 ;
        RECT 10.680 4.355 10.940 4.655 ;
        RECT 11.140 3.350 11.400 3.735 ;
        RECT 11.140 3.350 14.160 3.540 ;
        RECT 11.140 3.725 11.400 4.365 ;
        RECT 12.060 1.075 12.320 1.715 ;
        RECT 12.060 1.290 15.540 1.480 ;
        RECT 12.060 3.725 12.320 4.365 ;
        RECT 12.060 4.355 12.320 4.655 ;
        RECT 12.060 4.515 15.080 4.655 ;
        RECT 12.980 3.350 13.240 3.735 ;
        RECT 12.980 3.725 13.240 4.365 ;
        RECT 13.900 3.350 14.160 3.735 ;
        RECT 13.900 3.725 14.160 4.365 ;
        RECT 14.820 3.725 15.080 4.365 ;
        RECT 14.820 4.355 15.080 4.655 ;
        RECT 15.280 1.075 15.540 1.715 ;
  END
END dsl_mux2_x1
END LIBRARY
