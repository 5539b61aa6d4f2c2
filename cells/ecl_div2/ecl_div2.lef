VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_div2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ecl_div2 0.000 0.000 ;
  SIZE 80.640 BY 16.380 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 12.920 0.200 13.120 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 13.340 0.200 13.540 ;
    END
  END CKB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 80.440 15.860 80.640 16.060 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 80.440 15.440 80.640 15.640 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 80.640 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 80.640 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 80.640 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.485 12.240 4.045 12.300 ;
      RECT 36.605 11.260 39.165 12.300 ;
      RECT 41.805 12.240 44.365 12.300 ;
      RECT 76.925 11.260 79.485 12.300 ;
      RECT 27.975 7.860 33.700 11.690 ;
      RECT 1.485 7.860 26.000 11.690 ;
      RECT 22.250 7.860 27.705 11.690 ;
      RECT 62.570 7.860 68.025 11.690 ;
      RECT 68.295 7.860 74.020 11.690 ;
      RECT 41.805 7.860 66.320 11.690 ;
      RECT 70.270 10.140 73.970 10.580 ;
      RECT 7.000 10.140 10.700 10.580 ;
      RECT 29.950 10.140 33.650 10.580 ;
      RECT 47.320 10.140 51.020 10.580 ;
      RECT 36.605 10.230 39.165 10.490 ;
      RECT 76.925 10.230 79.485 10.490 ;
      RECT 9.425 8.335 10.125 9.890 ;
      RECT 72.695 8.335 73.395 9.890 ;
      RECT 7.575 8.335 8.275 9.890 ;
      RECT 32.375 8.335 33.075 9.890 ;
      RECT 30.525 8.335 31.225 9.890 ;
      RECT 15.225 8.335 15.925 9.890 ;
      RECT 17.075 8.335 17.775 9.890 ;
      RECT 22.875 8.335 23.575 9.890 ;
      RECT 24.725 8.335 25.425 9.890 ;
      RECT 63.195 8.335 63.895 9.890 ;
      RECT 47.895 8.335 48.595 9.890 ;
      RECT 49.745 8.335 50.445 9.890 ;
      RECT 55.545 8.335 56.245 9.890 ;
      RECT 57.395 8.335 58.095 9.890 ;
      RECT 70.845 8.335 71.545 9.890 ;
      RECT 65.045 8.335 65.745 9.890 ;
      RECT 14.600 7.860 20.270 8.100 ;
      RECT 54.920 7.860 60.590 8.100 ;
      RECT 41.805 1.820 60.790 6.345 ;
      RECT 1.485 1.820 20.470 6.345 ;
      RECT 58.755 3.930 62.535 4.370 ;
      RECT 10.825 3.930 14.525 4.370 ;
      RECT 26.125 3.930 29.825 4.370 ;
      RECT 66.445 3.930 70.145 4.370 ;
      RECT 51.145 3.930 54.845 4.370 ;
      RECT 18.435 3.930 22.215 4.370 ;
      RECT 59.370 2.125 60.070 3.680 ;
      RECT 26.700 2.125 27.400 3.680 ;
      RECT 20.900 2.125 21.600 3.680 ;
      RECT 28.550 2.125 29.250 3.680 ;
      RECT 61.220 2.125 61.920 3.680 ;
      RECT 19.050 2.125 19.750 3.680 ;
      RECT 13.250 2.125 13.950 3.680 ;
      RECT 11.400 2.125 12.100 3.680 ;
      RECT 53.570 2.125 54.270 3.680 ;
      RECT 51.720 2.125 52.420 3.680 ;
      RECT 67.020 2.125 67.720 3.680 ;
      RECT 68.870 2.125 69.570 3.680 ;
      RECT 10.775 1.515 14.575 1.890 ;
      RECT 66.395 1.105 70.195 1.890 ;
      RECT 26.075 1.105 29.875 1.890 ;
      RECT 18.425 0.735 22.225 1.890 ;
      RECT 58.745 0.735 62.545 1.890 ;
      RECT 51.095 1.515 54.895 1.890 ;
      RECT 41.805 0.300 45.765 1.050 ;
      RECT 1.485 0.300 5.445 1.050 ;
    LAYER Metal2 ;
      RECT 27.095 15.440 80.440 15.640 ;
      RECT 20.735 15.020 22.465 15.220 ;
      RECT 20.255 14.600 21.505 14.800 ;
      RECT 22.175 14.600 68.065 14.800 ;
      RECT 22.655 14.180 68.545 14.380 ;
      RECT 19.775 14.180 21.025 14.380 ;
      RECT 21.215 13.760 22.945 13.960 ;
      RECT 0.200 13.340 41.185 13.540 ;
      RECT 0.200 12.920 42.025 13.120 ;
      RECT 67.820 10.980 68.020 12.200 ;
      RECT 48.820 7.880 78.555 12.200 ;
      RECT 60.620 10.980 60.820 12.200 ;
      RECT 68.300 10.980 68.500 12.200 ;
      RECT 40.940 1.150 68.645 12.200 ;
      RECT 41.420 1.560 68.395 12.200 ;
      RECT 20.300 10.980 20.500 12.200 ;
      RECT 8.500 7.880 38.235 12.200 ;
      RECT 27.500 10.980 27.700 12.200 ;
      RECT 27.980 10.980 28.180 12.200 ;
      RECT 0.620 1.150 28.325 12.200 ;
      RECT 1.100 1.560 28.075 12.200 ;
      RECT 62.620 4.050 73.970 9.890 ;
      RECT 22.300 4.050 33.650 9.890 ;
      RECT 7.000 4.050 18.350 9.890 ;
      RECT 47.320 4.050 58.670 9.890 ;
      RECT 18.475 2.125 22.175 6.340 ;
      RECT 58.795 2.125 62.495 6.340 ;
      RECT 10.825 2.125 18.725 4.250 ;
      RECT 51.145 2.125 59.045 4.250 ;
      RECT 62.245 2.125 70.145 4.250 ;
      RECT 21.925 2.125 29.825 4.250 ;
      RECT 27.935 15.860 80.440 16.060 ;
    LAYER Metal3 ;
      RECT 60.140 11.195 60.340 16.105 ;
      RECT 27.980 11.195 28.180 16.105 ;
      RECT 60.620 11.195 60.820 15.685 ;
      RECT 27.500 11.195 27.700 15.685 ;
      RECT 22.220 14.550 22.420 15.270 ;
      RECT 20.780 14.135 20.980 15.265 ;
      RECT 20.300 11.195 20.500 14.845 ;
      RECT 21.260 13.715 21.460 14.845 ;
      RECT 67.820 11.195 68.020 14.845 ;
      RECT 22.700 13.710 22.900 14.430 ;
      RECT 68.300 11.195 68.500 14.425 ;
      RECT 19.820 11.195 20.020 14.425 ;
      RECT 40.940 11.195 41.140 13.585 ;
      RECT 1.100 11.195 1.300 13.585 ;
      RECT 41.420 11.195 41.620 13.165 ;
      RECT 0.620 11.195 0.820 13.165 ;
  END
END ecl_div2

END LIBRARY
