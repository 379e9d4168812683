VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_ao21_x1
  CLASS CORE ;
  FOREIGN dsl_ao21_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.780 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.260 0.775 0.930 ;
        RECT 0.605 0.920 0.775 1.500 ;
      LAYER met1 ;
        RECT 0.545 0.940 0.835 1.530 ;
        RECT 0.545 1.470 0.835 1.870 ;
        RECT 0.545 1.860 4.055 2.120 ;
        RECT 3.765 1.670 4.055 2.260 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 3.655 2.615 4.325 ;
      LAYER met1 ;
        RECT 2.385 3.730 2.675 4.320 ;
        RECT 2.400 3.725 2.660 4.365 ;
    END
  END A1_N
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 5.205 0.260 5.375 0.930 ;
        RECT 5.205 0.920 5.375 1.500 ;
      LAYER met1 ;
        RECT 5.145 0.940 5.435 1.530 ;
        RECT 5.145 1.470 5.435 1.870 ;
        RECT 5.145 1.860 5.895 2.120 ;
        RECT 5.605 1.120 5.895 1.710 ;
        RECT 5.605 1.700 5.895 1.870 ;
    END
  END A2
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 7.045 0.260 7.215 0.930 ;
        RECT 7.045 0.920 7.215 1.500 ;
      LAYER met1 ;
        RECT 6.985 0.940 7.275 1.530 ;
        RECT 7.000 1.075 7.260 1.715 ;
    END
  END A2_N
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 17.165 0.260 17.335 0.930 ;
        RECT 17.165 0.920 17.335 1.500 ;
      LAYER met1 ;
        RECT 17.105 0.940 17.395 1.530 ;
        RECT 17.120 1.075 17.380 1.715 ;
    END
  END B1
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 19.005 0.260 19.175 0.930 ;
        RECT 19.005 0.920 19.175 1.500 ;
      LAYER met1 ;
        RECT 15.725 1.670 16.015 2.260 ;
        RECT 15.725 1.860 19.235 2.120 ;
        RECT 18.945 0.940 19.235 1.530 ;
        RECT 18.945 1.470 19.235 1.870 ;
    END
  END B1_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 19.780 0.240 ;
        RECT 0.000 5.200 19.780 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 19.780 2.960 ;
        RECT 0.545 2.260 0.835 2.850 ;
        RECT 1.465 2.260 1.755 2.850 ;
        RECT 2.385 2.260 2.675 2.850 ;
        RECT 5.145 2.260 5.435 2.850 ;
        RECT 6.065 2.260 6.355 2.850 ;
        RECT 6.985 2.260 7.275 2.850 ;
        RECT 7.905 2.260 8.195 2.850 ;
        RECT 17.105 2.260 17.395 2.850 ;
        RECT 18.025 2.260 18.315 2.850 ;
        RECT 18.945 2.260 19.235 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 19.780 0.845 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 4.700 0.385 4.960 1.025 ;
        RECT 6.540 0.385 6.800 1.025 ;
        RECT 16.660 0.385 16.920 1.025 ;
        RECT 18.500 0.385 18.760 1.025 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.312700 ;
    PORT
      LAYER li1 ;
        RECT 13.485 4.495 13.655 5.025 ;
        RECT 13.485 4.510 13.655 5.180 ;
      LAYER met1 ;
        RECT 13.425 4.465 13.715 5.055 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.454300 ;
    PORT
      LAYER li1 ;
        RECT 10.725 4.495 10.895 5.025 ;
        RECT 10.725 4.510 10.895 5.180 ;
      LAYER met1 ;
        RECT 10.665 4.465 10.955 5.055 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 19.780 0.085 ;
        RECT 0.000 5.355 19.780 5.525 ;
        RECT 0.605 2.290 0.775 2.395 ;
        RECT 0.605 2.385 0.775 3.055 ;
        RECT 0.605 3.655 0.775 4.325 ;
        RECT 1.065 1.115 1.235 1.785 ;
        RECT 1.065 2.385 1.235 3.055 ;
        RECT 1.065 3.045 1.235 4.290 ;
        RECT 1.525 0.260 1.695 0.930 ;
        RECT 1.525 0.920 1.695 1.500 ;
        RECT 1.525 2.290 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.985 1.150 2.155 2.395 ;
        RECT 1.985 2.385 2.155 3.055 ;
        RECT 1.985 3.045 2.155 4.290 ;
        RECT 2.445 0.260 2.615 0.930 ;
        RECT 2.445 0.920 2.615 1.500 ;
        RECT 2.445 2.290 2.615 2.395 ;
        RECT 2.445 2.385 2.615 3.055 ;
        RECT 2.905 1.115 3.075 1.785 ;
        RECT 3.365 0.260 3.535 0.930 ;
        RECT 3.365 0.920 3.535 1.710 ;
        RECT 3.365 1.700 3.535 3.740 ;
        RECT 3.365 3.730 3.535 4.290 ;
        RECT 3.825 1.700 3.995 3.740 ;
        RECT 4.285 0.260 4.455 0.930 ;
        RECT 4.285 0.920 4.455 1.710 ;
        RECT 4.285 1.700 4.455 3.740 ;
        RECT 4.285 3.730 4.455 4.290 ;
        RECT 4.745 1.115 4.915 1.785 ;
        RECT 5.205 2.290 5.375 2.395 ;
        RECT 5.205 2.385 5.375 3.055 ;
        RECT 5.665 1.115 5.835 1.785 ;
        RECT 5.665 2.385 5.835 3.055 ;
        RECT 5.665 3.045 5.835 3.740 ;
        RECT 6.125 0.260 6.295 0.930 ;
        RECT 6.125 0.920 6.295 1.500 ;
        RECT 6.125 2.290 6.295 2.395 ;
        RECT 6.125 2.385 6.295 3.055 ;
        RECT 6.585 1.115 6.755 1.785 ;
        RECT 6.585 2.385 6.755 3.055 ;
        RECT 6.585 3.045 6.755 4.290 ;
        RECT 7.045 2.290 7.215 2.395 ;
        RECT 7.045 2.385 7.215 3.055 ;
        RECT 7.045 3.655 7.215 4.325 ;
        RECT 7.505 1.150 7.675 1.710 ;
        RECT 7.505 1.700 7.675 3.740 ;
        RECT 7.505 3.730 7.675 4.290 ;
        RECT 7.795 0.000 8.305 0.690 ;
        RECT 7.795 4.750 8.305 5.440 ;
        RECT 7.965 1.565 8.135 3.875 ;
        RECT 8.425 1.700 8.595 3.740 ;
        RECT 8.885 1.150 9.055 1.710 ;
        RECT 8.885 1.700 9.055 3.740 ;
        RECT 8.885 3.730 9.055 4.290 ;
        RECT 8.885 4.510 9.055 5.180 ;
        RECT 8.885 5.170 9.055 5.440 ;
        RECT 9.345 3.655 9.515 4.325 ;
        RECT 9.805 4.510 9.975 5.180 ;
        RECT 10.265 3.655 10.435 4.325 ;
        RECT 11.185 3.655 11.355 4.325 ;
        RECT 11.645 4.510 11.815 5.180 ;
        RECT 11.645 5.170 11.815 5.440 ;
        RECT 12.105 3.655 12.275 4.325 ;
        RECT 12.565 3.940 12.735 4.520 ;
        RECT 12.565 4.510 12.735 5.180 ;
        RECT 13.025 1.150 13.195 1.710 ;
        RECT 13.025 1.700 13.195 3.740 ;
        RECT 13.025 3.655 13.195 4.325 ;
        RECT 13.025 3.665 13.195 3.730 ;
        RECT 14.405 1.150 14.575 1.710 ;
        RECT 14.405 1.700 14.575 3.740 ;
        RECT 14.405 3.730 14.575 4.290 ;
        RECT 14.405 4.510 14.575 5.180 ;
        RECT 14.405 5.170 14.575 5.440 ;
        RECT 14.865 3.655 15.035 4.325 ;
        RECT 15.325 3.940 15.495 4.520 ;
        RECT 15.325 4.510 15.495 5.180 ;
        RECT 15.785 1.700 15.955 3.740 ;
        RECT 16.245 0.260 16.415 0.930 ;
        RECT 16.245 0.920 16.415 1.710 ;
        RECT 16.245 1.700 16.415 3.740 ;
        RECT 16.245 3.730 16.415 4.290 ;
        RECT 16.705 1.115 16.875 1.785 ;
        RECT 17.165 2.290 17.335 2.395 ;
        RECT 17.165 2.385 17.335 3.055 ;
        RECT 17.165 3.655 17.335 4.325 ;
        RECT 17.625 1.150 17.795 2.395 ;
        RECT 17.625 2.385 17.795 3.055 ;
        RECT 18.085 0.260 18.255 0.930 ;
        RECT 18.085 0.920 18.255 1.500 ;
        RECT 18.085 2.290 18.255 2.395 ;
        RECT 18.085 2.385 18.255 3.055 ;
        RECT 18.545 1.115 18.715 1.785 ;
        RECT 18.545 2.385 18.715 3.055 ;
        RECT 18.545 3.045 18.715 4.290 ;
        RECT 19.005 2.290 19.175 2.395 ;
        RECT 19.005 2.385 19.175 3.055 ;
        RECT 19.005 3.655 19.175 4.325 ;
      LAYER met1 ;
        RECT 0.545 3.320 4.055 3.580 ;
        RECT 0.545 3.570 0.835 3.740 ;
        RECT 0.545 3.730 0.835 4.320 ;
        RECT 1.005 0.385 1.295 1.710 ;
        RECT 1.005 1.120 1.295 1.710 ;
        RECT 1.005 3.730 1.295 4.320 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 1.020 3.725 1.280 4.365 ;
        RECT 1.465 0.940 1.755 1.530 ;
        RECT 1.480 1.075 1.740 1.715 ;
        RECT 1.925 1.120 2.215 1.710 ;
        RECT 1.925 3.730 2.215 4.320 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 1.940 3.725 2.200 4.365 ;
        RECT 2.385 0.940 2.675 1.530 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.845 0.385 3.135 1.710 ;
        RECT 2.845 1.120 3.135 1.710 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 3.305 3.730 3.595 4.320 ;
        RECT 3.320 3.725 3.580 4.365 ;
        RECT 3.765 3.180 4.055 3.770 ;
        RECT 4.225 3.730 4.515 4.320 ;
        RECT 4.240 3.725 4.500 4.365 ;
        RECT 4.685 0.385 4.975 1.710 ;
        RECT 4.685 1.120 4.975 1.710 ;
        RECT 4.700 0.385 4.960 1.025 ;
        RECT 5.605 3.180 5.895 3.770 ;
        RECT 5.605 3.320 15.095 3.580 ;
        RECT 6.065 0.940 6.355 1.530 ;
        RECT 6.065 1.470 6.355 1.870 ;
        RECT 6.065 1.860 8.655 2.120 ;
        RECT 6.525 0.385 6.815 1.710 ;
        RECT 6.525 1.120 6.815 1.710 ;
        RECT 6.525 3.730 6.815 4.320 ;
        RECT 6.540 0.385 6.800 1.025 ;
        RECT 6.540 3.725 6.800 4.365 ;
        RECT 6.985 3.730 7.275 4.320 ;
        RECT 7.000 3.725 7.260 4.365 ;
        RECT 7.445 1.120 7.735 1.710 ;
        RECT 7.445 3.730 7.735 4.320 ;
        RECT 7.460 1.075 7.720 1.715 ;
        RECT 7.460 3.725 7.720 4.365 ;
        RECT 8.365 1.670 8.655 2.260 ;
        RECT 8.365 3.180 8.655 3.770 ;
        RECT 8.825 1.120 9.115 1.710 ;
        RECT 8.825 3.730 9.115 4.320 ;
        RECT 8.840 1.075 9.100 1.715 ;
        RECT 8.840 3.725 9.100 4.365 ;
        RECT 9.285 3.730 9.575 4.320 ;
        RECT 9.300 3.725 9.560 4.365 ;
        RECT 10.205 3.730 10.495 4.320 ;
        RECT 10.220 3.725 10.480 4.365 ;
        RECT 11.125 3.730 11.415 4.320 ;
        RECT 11.140 3.725 11.400 4.365 ;
        RECT 12.045 3.730 12.335 4.320 ;
        RECT 12.060 3.725 12.320 4.365 ;
        RECT 12.505 3.910 12.795 4.500 ;
        RECT 12.520 3.725 12.780 4.365 ;
        RECT 12.965 1.120 13.255 1.710 ;
        RECT 12.980 1.075 13.240 1.715 ;
        RECT 14.345 1.120 14.635 1.710 ;
        RECT 14.345 3.730 14.635 4.320 ;
        RECT 14.360 1.075 14.620 1.715 ;
        RECT 14.360 3.725 14.620 4.365 ;
        RECT 14.805 3.570 15.095 3.740 ;
        RECT 14.805 3.730 15.095 4.320 ;
        RECT 15.265 3.910 15.555 4.500 ;
        RECT 15.280 3.725 15.540 4.365 ;
        RECT 15.725 3.180 16.015 3.770 ;
        RECT 15.725 3.320 19.235 3.580 ;
        RECT 16.185 3.730 16.475 4.320 ;
        RECT 16.200 3.725 16.460 4.365 ;
        RECT 16.645 0.385 16.935 1.710 ;
        RECT 16.645 1.120 16.935 1.710 ;
        RECT 16.660 0.385 16.920 1.025 ;
        RECT 17.105 3.730 17.395 4.320 ;
        RECT 17.120 3.725 17.380 4.365 ;
        RECT 17.565 1.120 17.855 1.710 ;
        RECT 17.580 1.075 17.840 1.715 ;
        RECT 18.025 0.940 18.315 1.530 ;
        RECT 18.040 1.075 18.300 1.715 ;
        RECT 18.485 0.385 18.775 1.710 ;
        RECT 18.485 1.120 18.775 1.710 ;
        RECT 18.485 3.730 18.775 4.320 ;
        RECT 18.500 0.385 18.760 1.025 ;
        RECT 18.500 3.725 18.760 4.365 ;
        RECT 18.945 3.570 19.235 3.740 ;
        RECT 18.945 3.730 19.235 4.320 ;
      LAYER met2 ;
        RECT 1.020 3.350 1.280 3.735 ;
        RECT 1.020 3.350 12.320 3.540 ;
        RECT 1.020 3.725 1.280 4.365 ;
        RECT 1.480 1.075 1.740 1.715 ;
        RECT 1.480 1.290 2.200 1.480 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 1.940 3.725 2.200 4.365 ;
        RECT 1.940 4.355 2.200 5.055 ;
        RECT 1.940 4.915 10.480 5.055 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.400 1.705 2.660 2.090 ;
        RECT 2.400 1.900 9.100 2.090 ;
        RECT 2.400 3.725 2.660 4.365 ;
        RECT 2.400 3.960 3.580 4.150 ;
        RECT 3.320 3.725 3.580 4.365 ;
        RECT 4.240 3.725 4.500 4.365 ;
        RECT 4.240 4.355 4.500 4.655 ;
        RECT 4.240 4.515 9.560 4.655 ;
        RECT 6.540 3.725 6.800 4.365 ;
        RECT 6.540 4.355 6.800 4.655 ;
        RECT 7.000 1.075 7.260 1.715 ;
        RECT 7.000 1.290 7.720 1.480 ;
        RECT 7.000 3.725 7.260 4.365 ;
        RECT 7.000 3.960 7.720 4.150 ;
        RECT 7.460 1.075 7.720 1.715 ;
        RECT 7.460 3.725 7.720 4.365 ;
        RECT 8.840 1.075 9.100 1.715 ;
        RECT 8.840 1.705 9.100 2.090 ;
        RECT 8.840 3.350 9.100 3.735 ;
        RECT 8.840 3.725 9.100 4.365 ;
        RECT 9.300 3.725 9.560 4.365 ;
        RECT 9.300 4.355 9.560 4.655 ;
        RECT 10.220 3.725 10.480 4.365 ;
        RECT 10.220 4.355 10.480 5.055 ;
        RECT 11.140 3.725 11.400 4.365 ;
        RECT 11.140 4.355 11.400 5.055 ;
        RECT 11.140 4.915 18.760 5.055 ;
        RECT 12.060 3.350 12.320 3.735 ;
        RECT 12.060 3.725 12.320 4.365 ;
        RECT 12.520 3.725 12.780 4.365 ;
        RECT 12.520 4.355 12.780 4.655 ;
        RECT 12.520 4.515 15.540 4.655 ;
        RECT 12.980 1.075 13.240 1.715 ;
        RECT 12.980 1.705 13.240 2.090 ;
        RECT 12.980 1.900 18.300 2.090 ;
        RECT 14.360 1.075 14.620 1.715 ;
        RECT 14.360 1.290 17.380 1.480 ;
        RECT 14.360 3.350 14.620 3.735 ;
        RECT 14.360 3.350 17.380 3.540 ;
        RECT 14.360 3.725 14.620 4.365 ;
        RECT 15.280 3.725 15.540 4.365 ;
        RECT 15.280 4.355 15.540 4.655 ;
        RECT 16.200 3.725 16.460 4.365 ;
        RECT 16.200 4.355 16.460 5.055 ;
        RECT 17.120 1.075 17.380 1.715 ;
        RECT 17.120 3.350 17.380 3.735 ;
        RECT 17.120 3.725 17.380 4.365 ;
        RECT 17.580 1.075 17.840 1.715 ;
        RECT 17.580 1.705 17.840 2.090 ;
        RECT 18.040 1.075 18.300 1.715 ;
        RECT 18.040 1.705 18.300 2.090 ;
        RECT 18.500 3.725 18.760 4.365 ;
        RECT 18.500 4.355 18.760 5.055 ;
  END
END dsl_ao21_x1
END LIBRARY
