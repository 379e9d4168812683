VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dsl_xor3_x1
  CLASS CORE ;
  FOREIGN dsl_xor3_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.300 BY 5.440 ;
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
        RECT 16.245 0.260 16.415 0.930 ;
        RECT 16.245 0.920 16.415 1.500 ;
      LAYER met1 ;
        RECT 16.185 0.940 16.475 1.530 ;
        RECT 16.200 1.075 16.460 1.715 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240000 ;
    ANTENNADIFFAREA 0.268450 ;
    PORT
      LAYER li1 ;
        RECT 18.085 0.260 18.255 0.930 ;
        RECT 18.085 0.920 18.255 1.500 ;
      LAYER met1 ;
        RECT 18.025 0.940 18.315 1.530 ;
        RECT 18.025 1.470 18.315 1.870 ;
        RECT 18.025 1.860 18.775 2.120 ;
        RECT 18.485 1.670 18.775 2.260 ;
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
    PORT
      LAYER li1 ;
        RECT 23.605 3.655 23.775 4.325 ;
      LAYER met1 ;
        RECT 23.545 3.320 24.755 3.580 ;
        RECT 23.545 3.570 23.835 3.740 ;
        RECT 23.545 3.730 23.835 4.320 ;
        RECT 24.465 3.180 24.755 3.770 ;
    END
  END C_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 25.300 0.240 ;
        RECT 0.000 5.200 25.300 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 25.300 2.960 ;
        RECT 1.465 2.260 1.755 2.850 ;
        RECT 2.385 2.260 2.675 2.850 ;
        RECT 3.305 2.260 3.595 2.850 ;
        RECT 4.225 2.260 4.515 2.850 ;
        RECT 14.345 2.260 14.635 2.850 ;
        RECT 16.185 2.260 16.475 2.850 ;
        RECT 17.105 2.260 17.395 2.850 ;
        RECT 18.025 2.260 18.315 2.850 ;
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
        RECT 0.000 0.535 25.300 0.845 ;
        RECT 1.020 0.385 1.280 1.025 ;
        RECT 2.860 0.385 3.120 1.025 ;
        RECT 15.740 0.385 16.000 1.025 ;
        RECT 17.580 0.385 17.840 1.025 ;
        RECT 22.180 0.385 22.440 1.025 ;
        RECT 24.020 0.385 24.280 1.025 ;
    END
  END VREF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.454300 ;
    PORT
      LAYER li1 ;
        RECT 7.965 4.495 8.135 5.025 ;
        RECT 7.965 4.510 8.135 5.180 ;
      LAYER met1 ;
        RECT 7.905 4.465 8.195 5.055 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.454300 ;
    PORT
      LAYER li1 ;
        RECT 6.125 4.510 6.295 5.180 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 25.300 0.085 ;
        RECT 0.000 5.355 25.300 5.525 ;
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
        RECT 5.205 3.940 5.375 4.520 ;
        RECT 5.205 4.510 5.375 5.180 ;
        RECT 5.665 3.655 5.835 4.325 ;
        RECT 6.125 1.150 6.295 1.710 ;
        RECT 6.125 1.700 6.295 3.740 ;
        RECT 6.125 3.730 6.295 4.290 ;
        RECT 6.585 3.655 6.755 4.325 ;
        RECT 7.045 3.940 7.215 4.520 ;
        RECT 7.045 4.510 7.215 5.180 ;
        RECT 7.505 3.655 7.675 4.325 ;
        RECT 8.425 3.655 8.595 4.325 ;
        RECT 8.885 3.940 9.055 4.520 ;
        RECT 8.885 4.510 9.055 5.180 ;
        RECT 9.805 3.940 9.975 4.520 ;
        RECT 9.805 4.510 9.975 5.180 ;
        RECT 10.265 3.655 10.435 4.325 ;
        RECT 10.725 1.150 10.895 1.710 ;
        RECT 10.725 1.700 10.895 3.740 ;
        RECT 10.725 3.730 10.895 4.520 ;
        RECT 10.725 4.510 10.895 5.180 ;
        RECT 11.185 3.655 11.355 4.325 ;
        RECT 11.645 3.940 11.815 4.520 ;
        RECT 11.645 4.510 11.815 5.180 ;
        RECT 12.105 3.655 12.275 4.325 ;
        RECT 12.565 3.940 12.735 4.520 ;
        RECT 12.565 4.510 12.735 5.180 ;
        RECT 13.025 1.700 13.195 3.740 ;
        RECT 13.025 3.655 13.195 4.325 ;
        RECT 13.025 3.665 13.195 3.730 ;
        RECT 13.485 3.940 13.655 4.520 ;
        RECT 13.485 4.510 13.655 5.180 ;
        RECT 14.235 0.000 14.745 0.690 ;
        RECT 14.235 4.750 14.745 5.440 ;
        RECT 14.405 1.565 14.575 3.875 ;
        RECT 14.865 1.150 15.035 1.710 ;
        RECT 14.865 1.700 15.035 3.740 ;
        RECT 14.865 3.730 15.035 4.290 ;
        RECT 15.325 0.260 15.495 0.930 ;
        RECT 15.325 0.920 15.495 1.710 ;
        RECT 15.325 1.700 15.495 3.740 ;
        RECT 15.325 3.730 15.495 4.290 ;
        RECT 15.785 1.115 15.955 1.785 ;
        RECT 16.245 2.290 16.415 2.395 ;
        RECT 16.245 2.385 16.415 3.055 ;
        RECT 16.245 3.655 16.415 4.325 ;
        RECT 16.705 1.700 16.875 2.395 ;
        RECT 16.705 2.385 16.875 3.055 ;
        RECT 17.165 0.260 17.335 0.930 ;
        RECT 17.165 0.920 17.335 1.500 ;
        RECT 17.165 2.290 17.335 2.395 ;
        RECT 17.165 2.385 17.335 3.055 ;
        RECT 17.625 1.115 17.795 1.785 ;
        RECT 17.625 2.385 17.795 3.055 ;
        RECT 17.625 3.045 17.795 4.290 ;
        RECT 18.085 2.290 18.255 2.395 ;
        RECT 18.085 2.385 18.255 3.055 ;
        RECT 18.085 3.655 18.255 4.325 ;
        RECT 18.545 1.700 18.715 3.740 ;
        RECT 18.545 3.730 18.715 4.290 ;
        RECT 19.005 0.260 19.175 0.930 ;
        RECT 19.005 0.920 19.175 1.500 ;
        RECT 19.465 1.115 19.635 1.785 ;
        RECT 19.925 0.000 20.095 0.270 ;
        RECT 19.925 0.260 20.095 0.930 ;
        RECT 20.385 1.115 20.555 1.785 ;
        RECT 20.385 1.700 20.555 3.740 ;
        RECT 20.385 1.710 20.555 1.775 ;
        RECT 20.385 3.730 20.555 4.290 ;
        RECT 20.845 0.260 21.015 0.930 ;
        RECT 20.845 0.920 21.015 1.710 ;
        RECT 20.845 1.700 21.015 3.740 ;
        RECT 21.305 1.150 21.475 1.710 ;
        RECT 21.305 1.700 21.475 3.740 ;
        RECT 21.765 2.290 21.935 2.395 ;
        RECT 21.765 2.385 21.935 3.055 ;
        RECT 21.765 3.655 21.935 4.325 ;
        RECT 22.225 1.115 22.395 1.785 ;
        RECT 22.225 2.385 22.395 3.055 ;
        RECT 22.225 3.045 22.395 4.290 ;
        RECT 22.685 0.260 22.855 0.930 ;
        RECT 22.685 0.920 22.855 1.500 ;
        RECT 22.685 2.290 22.855 2.395 ;
        RECT 22.685 2.385 22.855 3.055 ;
        RECT 23.145 1.700 23.315 2.395 ;
        RECT 23.145 2.385 23.315 3.055 ;
        RECT 23.605 0.260 23.775 0.930 ;
        RECT 23.605 0.920 23.775 1.500 ;
        RECT 23.605 2.290 23.775 2.395 ;
        RECT 23.605 2.385 23.775 3.055 ;
        RECT 24.065 1.115 24.235 1.785 ;
        RECT 24.525 0.260 24.695 0.930 ;
        RECT 24.525 0.920 24.695 1.710 ;
        RECT 24.525 1.700 24.695 3.740 ;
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
        RECT 5.145 3.910 5.435 4.500 ;
        RECT 5.160 3.725 5.420 4.365 ;
        RECT 5.605 3.730 5.895 4.320 ;
        RECT 5.620 3.725 5.880 4.365 ;
        RECT 6.065 1.120 6.355 1.710 ;
        RECT 6.065 3.730 6.355 4.320 ;
        RECT 6.080 1.075 6.340 1.715 ;
        RECT 6.080 3.725 6.340 4.365 ;
        RECT 6.525 3.730 6.815 4.320 ;
        RECT 6.540 3.725 6.800 4.365 ;
        RECT 6.985 3.320 11.875 3.580 ;
        RECT 6.985 3.570 7.275 3.970 ;
        RECT 6.985 3.910 7.275 4.500 ;
        RECT 7.445 3.730 7.735 4.320 ;
        RECT 7.460 3.725 7.720 4.365 ;
        RECT 8.365 3.730 8.655 4.320 ;
        RECT 8.380 3.725 8.640 4.365 ;
        RECT 8.825 3.910 9.115 4.500 ;
        RECT 8.840 3.725 9.100 4.365 ;
        RECT 9.745 3.910 10.035 4.500 ;
        RECT 9.760 3.725 10.020 4.365 ;
        RECT 10.205 3.730 10.495 4.320 ;
        RECT 10.220 3.725 10.480 4.365 ;
        RECT 10.665 1.120 10.955 1.710 ;
        RECT 10.680 1.075 10.940 1.715 ;
        RECT 11.125 3.730 11.415 4.320 ;
        RECT 11.140 3.725 11.400 4.365 ;
        RECT 11.585 3.570 11.875 3.970 ;
        RECT 11.585 3.910 11.875 4.500 ;
        RECT 12.045 3.730 12.335 4.320 ;
        RECT 12.060 3.725 12.320 4.365 ;
        RECT 12.505 3.320 21.075 3.580 ;
        RECT 12.505 3.570 12.795 3.970 ;
        RECT 12.505 3.910 12.795 4.500 ;
        RECT 12.965 1.670 13.255 2.260 ;
        RECT 12.965 1.860 17.395 2.120 ;
        RECT 12.965 3.730 13.255 4.320 ;
        RECT 12.980 3.725 13.240 4.365 ;
        RECT 13.425 3.910 13.715 4.500 ;
        RECT 13.440 3.725 13.700 4.365 ;
        RECT 14.805 1.120 15.095 1.710 ;
        RECT 14.805 3.730 15.095 4.320 ;
        RECT 14.820 1.075 15.080 1.715 ;
        RECT 14.820 3.725 15.080 4.365 ;
        RECT 15.265 3.730 15.555 4.320 ;
        RECT 15.280 3.725 15.540 4.365 ;
        RECT 15.725 0.385 16.015 1.710 ;
        RECT 15.725 1.120 16.015 1.710 ;
        RECT 15.740 0.385 16.000 1.025 ;
        RECT 16.185 3.730 16.475 4.320 ;
        RECT 16.200 3.725 16.460 4.365 ;
        RECT 16.645 1.670 16.935 2.260 ;
        RECT 17.105 0.940 17.395 1.530 ;
        RECT 17.105 1.470 17.395 1.870 ;
        RECT 17.565 0.385 17.855 1.710 ;
        RECT 17.565 1.120 17.855 1.710 ;
        RECT 17.565 3.730 17.855 4.320 ;
        RECT 17.580 0.385 17.840 1.025 ;
        RECT 17.580 3.725 17.840 4.365 ;
        RECT 18.025 3.730 18.315 4.320 ;
        RECT 18.040 3.725 18.300 4.365 ;
        RECT 18.485 3.730 18.775 4.320 ;
        RECT 18.500 3.725 18.760 4.365 ;
        RECT 18.945 0.940 19.235 1.530 ;
        RECT 18.960 1.075 19.220 1.715 ;
        RECT 19.405 1.120 19.695 1.710 ;
        RECT 19.405 1.700 19.695 1.870 ;
        RECT 19.405 1.860 23.375 2.120 ;
        RECT 20.325 1.120 20.615 1.710 ;
        RECT 20.325 3.730 20.615 4.320 ;
        RECT 20.340 1.075 20.600 1.715 ;
        RECT 20.340 3.725 20.600 4.365 ;
        RECT 20.785 3.180 21.075 3.770 ;
        RECT 21.245 1.120 21.535 1.710 ;
        RECT 21.245 3.180 21.535 3.770 ;
        RECT 21.245 3.320 21.995 3.580 ;
        RECT 21.260 1.075 21.520 1.715 ;
        RECT 21.705 3.570 21.995 3.740 ;
        RECT 21.705 3.730 21.995 4.320 ;
        RECT 22.165 0.385 22.455 1.710 ;
        RECT 22.165 1.120 22.455 1.710 ;
        RECT 22.165 3.730 22.455 4.320 ;
        RECT 22.180 0.385 22.440 1.025 ;
        RECT 22.180 3.725 22.440 4.365 ;
        RECT 22.625 0.940 22.915 1.530 ;
        RECT 22.625 1.470 22.915 1.870 ;
        RECT 23.085 1.670 23.375 2.260 ;
        RECT 23.545 0.940 23.835 1.530 ;
        RECT 23.560 1.075 23.820 1.715 ;
        RECT 24.005 0.385 24.295 1.710 ;
        RECT 24.005 1.120 24.295 1.710 ;
        RECT 24.020 0.385 24.280 1.025 ;
      LAYER met2 ;
        RECT 0.560 3.350 0.820 3.735 ;
        RECT 0.560 3.350 7.720 3.540 ;
        RECT 0.560 3.725 0.820 4.365 ;
        RECT 1.940 1.075 2.200 1.715 ;
        RECT 1.940 1.705 2.200 2.090 ;
        RECT 1.940 1.900 6.340 2.090 ;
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
        RECT 5.160 3.725 5.420 4.365 ;
        RECT 5.160 4.355 5.420 5.055 ;
        RECT 5.160 4.915 13.700 5.055 ;
        RECT 5.620 3.350 5.880 3.735 ;
        RECT 5.620 3.725 5.880 4.365 ;
        RECT 6.080 1.075 6.340 1.715 ;
        RECT 6.080 1.705 6.340 2.090 ;
        RECT 6.080 3.725 6.340 4.365 ;
        RECT 6.080 4.355 6.340 4.655 ;
        RECT 6.080 4.515 8.640 4.655 ;
        RECT 6.540 3.725 6.800 4.365 ;
        RECT 6.540 4.355 6.800 4.655 ;
        RECT 7.460 3.350 7.720 3.735 ;
        RECT 7.460 3.725 7.720 4.365 ;
        RECT 8.380 3.725 8.640 4.365 ;
        RECT 8.380 4.355 8.640 4.655 ;
        RECT 8.840 3.725 9.100 4.365 ;
        RECT 8.840 4.355 9.100 5.055 ;
        RECT 9.760 3.725 10.020 4.365 ;
        RECT 9.760 4.355 10.020 5.055 ;
        RECT 10.220 3.350 10.480 3.735 ;
        RECT 10.220 3.350 17.840 3.540 ;
        RECT 10.220 3.725 10.480 4.365 ;
        RECT 10.680 1.075 10.940 1.715 ;
        RECT 10.680 1.705 10.940 2.090 ;
        RECT 10.680 1.900 19.220 2.090 ;
        RECT 11.140 3.725 11.400 4.365 ;
        RECT 11.140 4.355 11.400 4.655 ;
        RECT 11.140 4.515 13.240 4.655 ;
        RECT 12.060 3.350 12.320 3.735 ;
        RECT 12.060 3.725 12.320 4.365 ;
        RECT 12.980 3.725 13.240 4.365 ;
        RECT 12.980 4.355 13.240 4.655 ;
        RECT 13.440 3.725 13.700 4.365 ;
        RECT 13.440 4.355 13.700 5.055 ;
        RECT 14.820 1.075 15.080 1.715 ;
        RECT 14.820 1.290 16.460 1.480 ;
        RECT 14.820 3.725 15.080 4.365 ;
        RECT 14.820 4.355 15.080 4.655 ;
        RECT 14.820 4.515 16.460 4.655 ;
        RECT 15.280 3.350 15.540 3.735 ;
        RECT 15.280 3.725 15.540 4.365 ;
        RECT 16.200 1.075 16.460 1.715 ;
        RECT 16.200 3.725 16.460 4.365 ;
        RECT 16.200 4.355 16.460 4.655 ;
        RECT 17.580 3.350 17.840 3.735 ;
        RECT 17.580 3.725 17.840 4.365 ;
        RECT 18.040 3.725 18.300 4.365 ;
        RECT 18.040 3.960 18.760 4.150 ;
        RECT 18.500 3.725 18.760 4.365 ;
        RECT 18.960 1.075 19.220 1.715 ;
        RECT 18.960 1.705 19.220 2.090 ;
        RECT 20.340 1.075 20.600 1.715 ;
        RECT 20.340 1.705 20.600 2.090 ;
        RECT 20.340 1.900 23.820 2.090 ;
        RECT 20.340 3.725 20.600 4.365 ;
        RECT 20.340 3.960 22.440 4.150 ;
        RECT 21.260 1.075 21.520 1.715 ;
        RECT 21.260 1.290 21.980 1.480 ;
        RECT 21.720 1.075 21.980 1.715 ;
        RECT 22.180 3.725 22.440 4.365 ;
        RECT 23.560 1.075 23.820 1.715 ;
        RECT 23.560 1.705 23.820 2.090 ;
  END
END dsl_xor3_x1
END LIBRARY
