VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_maj3_x1
  CLASS CORE ;
  FOREIGN dsl_maj3_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 24.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fs_dsl ;
  PIN A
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
        RECT 1.465 1.860 4.975 2.120 ;
        RECT 4.685 1.670 4.975 2.260 ;
    END
  END A
  PIN A_N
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
        RECT 3.320 1.075 3.580 1.715 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 11.645 0.260 11.815 0.930 ;
        RECT 11.645 0.920 11.815 1.500 ;
      LAYER met1 ;
        RECT 11.585 0.940 11.875 1.530 ;
        RECT 11.585 1.470 11.875 1.870 ;
        RECT 11.585 1.860 12.335 2.120 ;
        RECT 12.045 1.120 12.335 1.710 ;
        RECT 12.045 1.700 12.335 1.870 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    PORT
      LAYER li1 ;
        RECT 11.645 3.655 11.815 4.325 ;
      LAYER met1 ;
        RECT 11.585 3.320 14.175 3.580 ;
        RECT 11.585 3.570 11.875 3.740 ;
        RECT 11.585 3.730 11.875 4.320 ;
        RECT 13.885 3.180 14.175 3.770 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 21.765 0.260 21.935 0.930 ;
        RECT 21.765 0.920 21.935 1.500 ;
      LAYER met1 ;
        RECT 21.705 0.940 21.995 1.530 ;
        RECT 21.720 1.075 21.980 1.715 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 23.605 0.260 23.775 0.930 ;
        RECT 23.605 0.920 23.775 1.500 ;
      LAYER met1 ;
        RECT 20.325 1.670 20.615 2.260 ;
        RECT 20.325 1.860 23.835 2.120 ;
        RECT 23.545 0.940 23.835 1.530 ;
        RECT 23.545 1.470 23.835 1.870 ;
    END
  END C_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 24.380 0.240 ;
        RECT 0.000 5.200 24.380 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 24.380 2.960 ;
        RECT 1.465 2.260 1.755 2.850 ;
        RECT 2.385 2.260 2.675 2.850 ;
        RECT 3.305 2.260 3.595 2.850 ;
        RECT 4.225 2.260 4.515 2.850 ;
        RECT 10.665 2.260 10.955 2.850 ;
        RECT 11.585 2.260 11.875 2.850 ;
        RECT 12.505 2.260 12.795 2.850 ;
        RECT 14.345 2.260 14.635 2.850 ;
        RECT 21.705 2.260 21.995 2.850 ;
        RECT 22.625 2.260 22.915 2.850 ;
        RECT 23.545 2.260 23.835 2.850 ;
    END
  END VPWR
  PIN VREF
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.535 24.380 0.845 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 11.140 0.385 11.400 1.025 ;
        RECT 12.980 0.385 13.240 1.025 ;
        RECT 21.260 0.385 21.520 1.025 ;
        RECT 23.100 0.385 23.360 1.025 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.454300 ;
    PORT
      LAYER li1 ;
        RECT 18.085 4.495 18.255 5.025 ;
        RECT 18.085 4.510 18.255 5.180 ;
      LAYER met1 ;
        RECT 18.025 4.465 18.315 5.055 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.454300 ;
    PORT
      LAYER li1 ;
        RECT 7.045 4.495 7.215 5.025 ;
        RECT 7.045 4.510 7.215 5.180 ;
      LAYER met1 ;
        RECT 6.985 4.465 7.275 5.055 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 24.380 0.085 ;
        RECT 0.000 5.355 24.380 5.525 ;
        RECT 0.605 0.260 0.775 0.930 ;
        RECT 0.605 0.920 0.775 1.710 ;
        RECT 0.605 1.700 0.775 3.740 ;
        RECT 0.605 3.730 0.775 4.290 ;
        RECT 1.065 1.115 1.235 1.785 ;
        RECT 1.525 2.290 1.695 2.395 ;
        RECT 1.525 2.385 1.695 3.055 ;
        RECT 1.525 3.655 1.695 4.325 ;
        RECT 1.985 1.150 2.155 2.395 ;
        RECT 1.985 2.385 2.155 3.055 ;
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
        RECT 3.825 1.150 3.995 1.710 ;
        RECT 3.825 1.700 3.995 3.740 ;
        RECT 3.825 3.730 3.995 4.290 ;
        RECT 4.115 0.000 4.625 0.690 ;
        RECT 4.115 4.750 4.625 5.440 ;
        RECT 4.285 1.565 4.455 3.875 ;
        RECT 4.745 1.700 4.915 3.740 ;
        RECT 5.205 4.510 5.375 5.180 ;
        RECT 5.205 5.170 5.375 5.440 ;
        RECT 5.665 3.655 5.835 4.325 ;
        RECT 6.125 4.510 6.295 5.180 ;
        RECT 6.585 3.655 6.755 4.325 ;
        RECT 7.505 3.655 7.675 4.325 ;
        RECT 7.965 3.940 8.135 4.520 ;
        RECT 7.965 4.510 8.135 5.180 ;
        RECT 8.425 3.655 8.595 4.325 ;
        RECT 8.885 4.510 9.055 5.180 ;
        RECT 8.885 5.170 9.055 5.440 ;
        RECT 9.345 3.655 9.515 4.325 ;
        RECT 9.805 3.940 9.975 4.520 ;
        RECT 9.805 4.510 9.975 5.180 ;
        RECT 10.265 1.700 10.435 3.740 ;
        RECT 10.725 0.260 10.895 0.930 ;
        RECT 10.725 0.920 10.895 1.500 ;
        RECT 10.725 2.290 10.895 2.395 ;
        RECT 10.725 2.385 10.895 3.055 ;
        RECT 11.185 1.115 11.355 1.785 ;
        RECT 11.185 2.385 11.355 3.055 ;
        RECT 11.185 3.045 11.355 3.740 ;
        RECT 11.645 2.290 11.815 2.395 ;
        RECT 11.645 2.385 11.815 3.055 ;
        RECT 12.105 1.115 12.275 1.785 ;
        RECT 12.105 2.385 12.275 3.055 ;
        RECT 12.105 3.045 12.275 4.290 ;
        RECT 12.565 0.260 12.735 0.930 ;
        RECT 12.565 0.920 12.735 1.500 ;
        RECT 12.565 2.290 12.735 2.395 ;
        RECT 12.565 2.385 12.735 3.055 ;
        RECT 13.025 1.115 13.195 1.785 ;
        RECT 13.485 0.260 13.655 0.930 ;
        RECT 13.485 0.920 13.655 1.710 ;
        RECT 13.485 1.700 13.655 3.740 ;
        RECT 13.485 3.730 13.655 4.290 ;
        RECT 13.945 1.700 14.115 3.740 ;
        RECT 14.235 0.000 14.745 0.690 ;
        RECT 14.235 4.750 14.745 5.440 ;
        RECT 14.405 1.565 14.575 3.875 ;
        RECT 15.325 3.940 15.495 4.520 ;
        RECT 15.325 4.510 15.495 5.180 ;
        RECT 15.785 3.655 15.955 4.325 ;
        RECT 16.245 1.150 16.415 1.710 ;
        RECT 16.245 1.700 16.415 3.740 ;
        RECT 16.245 3.730 16.415 4.290 ;
        RECT 16.245 4.510 16.415 5.180 ;
        RECT 16.245 5.170 16.415 5.440 ;
        RECT 16.705 3.655 16.875 4.325 ;
        RECT 17.165 3.940 17.335 4.520 ;
        RECT 17.165 4.510 17.335 5.180 ;
        RECT 17.625 1.150 17.795 1.710 ;
        RECT 17.625 1.700 17.795 3.740 ;
        RECT 17.625 3.655 17.795 4.325 ;
        RECT 17.625 3.665 17.795 3.730 ;
        RECT 18.545 3.655 18.715 4.325 ;
        RECT 19.005 4.510 19.175 5.180 ;
        RECT 19.465 3.655 19.635 4.325 ;
        RECT 19.925 1.150 20.095 1.710 ;
        RECT 19.925 1.700 20.095 3.740 ;
        RECT 19.925 4.510 20.095 5.180 ;
        RECT 19.925 5.170 20.095 5.440 ;
        RECT 20.385 1.700 20.555 3.740 ;
        RECT 20.385 3.730 20.555 4.290 ;
        RECT 20.845 0.260 21.015 0.930 ;
        RECT 20.845 0.920 21.015 1.710 ;
        RECT 20.845 1.700 21.015 3.740 ;
        RECT 20.845 3.730 21.015 4.290 ;
        RECT 21.305 1.115 21.475 1.785 ;
        RECT 21.765 2.290 21.935 2.395 ;
        RECT 21.765 2.385 21.935 3.055 ;
        RECT 21.765 3.655 21.935 4.325 ;
        RECT 22.225 1.150 22.395 2.395 ;
        RECT 22.225 2.385 22.395 3.055 ;
        RECT 22.685 0.260 22.855 0.930 ;
        RECT 22.685 0.920 22.855 1.500 ;
        RECT 22.685 2.290 22.855 2.395 ;
        RECT 22.685 2.385 22.855 3.055 ;
        RECT 23.145 1.115 23.315 1.785 ;
        RECT 23.145 2.385 23.315 3.055 ;
        RECT 23.145 3.045 23.315 4.290 ;
        RECT 23.605 2.290 23.775 2.395 ;
        RECT 23.605 2.385 23.775 3.055 ;
        RECT 23.605 3.655 23.775 4.325 ;
      LAYER met1 ;
        RECT 0.545 3.730 0.835 4.320 ;
        RECT 0.560 3.725 0.820 4.365 ;
        RECT 1.005 0.385 1.295 1.710 ;
        RECT 1.005 1.120 1.295 1.710 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 1.465 3.320 4.975 3.580 ;
        RECT 1.465 3.570 1.755 3.740 ;
        RECT 1.465 3.730 1.755 4.320 ;
        RECT 1.925 1.120 2.215 1.710 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 2.385 0.940 2.675 1.530 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.845 0.385 3.135 1.710 ;
        RECT 2.845 1.120 3.135 1.710 ;
        RECT 2.845 3.730 3.135 4.320 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 2.860 3.725 3.120 4.365 ;
        RECT 3.305 3.730 3.595 4.320 ;
        RECT 3.320 3.725 3.580 4.365 ;
        RECT 3.765 1.120 4.055 1.710 ;
        RECT 3.765 3.730 4.055 4.320 ;
        RECT 3.780 1.075 4.040 1.715 ;
        RECT 3.780 3.725 4.040 4.365 ;
        RECT 4.685 3.180 4.975 3.770 ;
        RECT 5.605 3.320 11.415 3.580 ;
        RECT 5.605 3.570 5.895 3.740 ;
        RECT 5.605 3.730 5.895 4.320 ;
        RECT 6.525 3.730 6.815 4.320 ;
        RECT 6.540 3.725 6.800 4.365 ;
        RECT 7.445 3.730 7.735 4.320 ;
        RECT 7.460 3.725 7.720 4.365 ;
        RECT 7.905 3.910 8.195 4.500 ;
        RECT 7.920 3.725 8.180 4.365 ;
        RECT 8.365 3.730 8.655 4.320 ;
        RECT 8.380 3.725 8.640 4.365 ;
        RECT 9.285 3.570 9.575 3.740 ;
        RECT 9.285 3.730 9.575 4.320 ;
        RECT 9.745 3.910 10.035 4.500 ;
        RECT 9.760 3.725 10.020 4.365 ;
        RECT 10.205 1.670 10.495 2.260 ;
        RECT 10.205 1.860 10.955 2.120 ;
        RECT 10.205 3.180 10.495 3.770 ;
        RECT 10.665 0.940 10.955 1.530 ;
        RECT 10.665 1.470 10.955 1.870 ;
        RECT 11.125 0.385 11.415 1.710 ;
        RECT 11.125 1.120 11.415 1.710 ;
        RECT 11.125 3.180 11.415 3.770 ;
        RECT 11.140 0.385 11.400 1.025 ;
        RECT 12.045 3.730 12.335 4.320 ;
        RECT 12.060 3.725 12.320 4.365 ;
        RECT 12.505 0.940 12.795 1.530 ;
        RECT 12.505 1.470 12.795 1.870 ;
        RECT 12.505 1.860 14.175 2.120 ;
        RECT 12.965 0.385 13.255 1.710 ;
        RECT 12.965 1.120 13.255 1.710 ;
        RECT 12.980 0.385 13.240 1.025 ;
        RECT 13.425 3.730 13.715 4.320 ;
        RECT 13.440 3.725 13.700 4.365 ;
        RECT 13.885 1.670 14.175 2.260 ;
        RECT 15.265 3.320 17.395 3.580 ;
        RECT 15.265 3.570 15.555 3.970 ;
        RECT 15.265 3.910 15.555 4.500 ;
        RECT 15.725 3.730 16.015 4.320 ;
        RECT 15.740 3.725 16.000 4.365 ;
        RECT 16.185 1.120 16.475 1.710 ;
        RECT 16.185 3.730 16.475 4.320 ;
        RECT 16.200 1.075 16.460 1.715 ;
        RECT 16.200 3.725 16.460 4.365 ;
        RECT 16.645 3.730 16.935 4.320 ;
        RECT 16.660 3.725 16.920 4.365 ;
        RECT 17.105 3.570 17.395 3.970 ;
        RECT 17.105 3.910 17.395 4.500 ;
        RECT 17.565 1.120 17.855 1.710 ;
        RECT 17.580 1.075 17.840 1.715 ;
        RECT 18.485 3.730 18.775 4.320 ;
        RECT 18.500 3.725 18.760 4.365 ;
        RECT 19.405 3.730 19.695 4.320 ;
        RECT 19.420 3.725 19.680 4.365 ;
        RECT 19.865 1.120 20.155 1.710 ;
        RECT 19.865 3.180 20.155 3.770 ;
        RECT 19.865 3.320 21.995 3.580 ;
        RECT 19.880 1.075 20.140 1.715 ;
        RECT 20.325 3.730 20.615 4.320 ;
        RECT 20.340 3.725 20.600 4.365 ;
        RECT 20.785 3.730 21.075 4.320 ;
        RECT 20.800 3.725 21.060 4.365 ;
        RECT 21.245 0.385 21.535 1.710 ;
        RECT 21.245 1.120 21.535 1.710 ;
        RECT 21.260 0.385 21.520 1.025 ;
        RECT 21.705 3.570 21.995 3.740 ;
        RECT 21.705 3.730 21.995 4.320 ;
        RECT 22.165 1.120 22.455 1.710 ;
        RECT 22.180 1.075 22.440 1.715 ;
        RECT 22.625 0.940 22.915 1.530 ;
        RECT 22.640 1.075 22.900 1.715 ;
        RECT 23.085 0.385 23.375 1.710 ;
        RECT 23.085 1.120 23.375 1.710 ;
        RECT 23.085 3.730 23.375 4.320 ;
        RECT 23.100 0.385 23.360 1.025 ;
        RECT 23.100 3.725 23.360 4.365 ;
        RECT 23.545 3.730 23.835 4.320 ;
        RECT 23.560 3.725 23.820 4.365 ;
      LAYER met2 ;
        RECT 0.560 3.350 0.820 3.735 ;
        RECT 0.560 3.350 8.640 3.540 ;
        RECT 0.560 3.725 0.820 4.365 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 1.940 1.705 2.200 2.090 ;
        RECT 1.940 1.900 16.460 2.090 ;
        RECT 2.400 1.075 2.660 1.715 ;
        RECT 2.400 1.705 2.660 2.090 ;
        RECT 2.860 3.350 3.120 3.735 ;
        RECT 2.860 3.725 3.120 4.365 ;
        RECT 3.320 1.075 3.580 1.715 ;
        RECT 3.320 1.290 4.040 1.480 ;
        RECT 3.320 3.725 3.580 4.365 ;
        RECT 3.320 3.960 4.040 4.150 ;
        RECT 3.780 1.075 4.040 1.715 ;
        RECT 3.780 3.725 4.040 4.365 ;
        RECT 6.540 3.350 6.800 3.735 ;
        RECT 6.540 3.725 6.800 4.365 ;
        RECT 7.460 3.725 7.720 4.365 ;
        RECT 7.460 4.355 7.720 5.055 ;
        RECT 7.460 4.915 23.360 5.055 ;
        RECT 7.920 3.725 8.180 4.365 ;
        RECT 7.920 4.355 8.180 4.655 ;
        RECT 7.920 4.515 10.020 4.655 ;
        RECT 8.380 3.350 8.640 3.735 ;
        RECT 8.380 3.725 8.640 4.365 ;
        RECT 9.760 3.725 10.020 4.365 ;
        RECT 9.760 4.355 10.020 4.655 ;
        RECT 12.060 3.725 12.320 4.365 ;
        RECT 12.060 4.355 12.320 4.655 ;
        RECT 12.060 4.515 19.680 4.655 ;
        RECT 13.440 3.725 13.700 4.365 ;
        RECT 13.440 4.355 13.700 4.655 ;
        RECT 15.740 3.725 16.000 4.365 ;
        RECT 15.740 4.355 16.000 4.655 ;
        RECT 16.200 1.075 16.460 1.715 ;
        RECT 16.200 1.705 16.460 2.090 ;
        RECT 16.200 3.725 16.460 4.365 ;
        RECT 16.200 3.960 18.760 4.150 ;
        RECT 16.660 3.725 16.920 4.365 ;
        RECT 17.580 1.075 17.840 1.715 ;
        RECT 17.580 1.705 17.840 2.090 ;
        RECT 17.580 1.900 22.900 2.090 ;
        RECT 18.500 3.725 18.760 4.365 ;
        RECT 19.420 3.725 19.680 4.365 ;
        RECT 19.420 4.355 19.680 4.655 ;
        RECT 19.880 1.075 20.140 1.715 ;
        RECT 19.880 1.290 21.980 1.480 ;
        RECT 20.340 3.350 20.600 3.735 ;
        RECT 20.340 3.350 23.820 3.540 ;
        RECT 20.340 3.725 20.600 4.365 ;
        RECT 20.800 3.725 21.060 4.365 ;
        RECT 20.800 4.355 21.060 5.055 ;
        RECT 21.720 1.075 21.980 1.715 ;
        RECT 22.180 1.075 22.440 1.715 ;
        RECT 22.180 1.705 22.440 2.090 ;
        RECT 22.640 1.075 22.900 1.715 ;
        RECT 22.640 1.705 22.900 2.090 ;
        RECT 23.100 3.725 23.360 4.365 ;
        RECT 23.100 4.355 23.360 5.055 ;
        RECT 23.560 3.350 23.820 3.735 ;
        RECT 23.560 3.725 23.820 4.365 ;
  END
END dsl_maj3_x1
END LIBRARY
