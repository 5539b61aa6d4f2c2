VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_div2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ecl_div2 0.000 0.000 ;
  SIZE 80.640 BY 20.160 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 13.760 0.200 13.960 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 14.600 0.200 14.800 ;
    END
  END CKB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 60.620 10.980 60.820 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 60.140 10.980 60.340 11.700 ;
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
      RECT 41.475 11.260 44.035 12.300 ;
      RECT 76.595 12.240 79.155 12.300 ;
      RECT 27.975 7.860 33.700 11.690 ;
      RECT 1.485 7.860 26.000 11.690 ;
      RECT 22.250 7.860 27.705 11.690 ;
      RECT 52.935 7.860 58.390 11.690 ;
      RECT 46.940 7.860 52.665 11.690 ;
      RECT 54.640 7.860 79.155 11.690 ;
      RECT 46.990 10.140 50.690 10.580 ;
      RECT 7.000 10.140 10.700 10.580 ;
      RECT 29.950 10.140 33.650 10.580 ;
      RECT 69.940 10.140 73.640 10.580 ;
      RECT 36.605 10.230 39.165 10.490 ;
      RECT 41.475 10.230 44.035 10.490 ;
      RECT 9.425 8.335 10.125 9.890 ;
      RECT 47.565 8.335 48.265 9.890 ;
      RECT 7.575 8.335 8.275 9.890 ;
      RECT 32.375 8.335 33.075 9.890 ;
      RECT 30.525 8.335 31.225 9.890 ;
      RECT 15.225 8.335 15.925 9.890 ;
      RECT 17.075 8.335 17.775 9.890 ;
      RECT 22.875 8.335 23.575 9.890 ;
      RECT 24.725 8.335 25.425 9.890 ;
      RECT 57.065 8.335 57.765 9.890 ;
      RECT 72.365 8.335 73.065 9.890 ;
      RECT 70.515 8.335 71.215 9.890 ;
      RECT 64.715 8.335 65.415 9.890 ;
      RECT 62.865 8.335 63.565 9.890 ;
      RECT 49.415 8.335 50.115 9.890 ;
      RECT 55.215 8.335 55.915 9.890 ;
      RECT 14.600 7.860 20.270 8.100 ;
      RECT 60.370 7.860 66.040 8.100 ;
      RECT 60.170 1.820 79.155 6.345 ;
      RECT 1.485 1.820 20.470 6.345 ;
      RECT 58.425 3.930 62.205 4.370 ;
      RECT 10.825 3.930 14.525 4.370 ;
      RECT 26.125 3.930 29.825 4.370 ;
      RECT 50.815 3.930 54.515 4.370 ;
      RECT 66.115 3.930 69.815 4.370 ;
      RECT 18.435 3.930 22.215 4.370 ;
      RECT 60.890 2.125 61.590 3.680 ;
      RECT 26.700 2.125 27.400 3.680 ;
      RECT 20.900 2.125 21.600 3.680 ;
      RECT 28.550 2.125 29.250 3.680 ;
      RECT 59.040 2.125 59.740 3.680 ;
      RECT 19.050 2.125 19.750 3.680 ;
      RECT 13.250 2.125 13.950 3.680 ;
      RECT 11.400 2.125 12.100 3.680 ;
      RECT 66.690 2.125 67.390 3.680 ;
      RECT 68.540 2.125 69.240 3.680 ;
      RECT 53.240 2.125 53.940 3.680 ;
      RECT 51.390 2.125 52.090 3.680 ;
      RECT 10.775 1.515 14.575 1.890 ;
      RECT 50.765 1.105 54.565 1.890 ;
      RECT 26.075 1.105 29.875 1.890 ;
      RECT 18.425 0.735 22.225 1.890 ;
      RECT 58.415 0.735 62.215 1.890 ;
      RECT 66.065 1.515 69.865 1.890 ;
      RECT 75.195 0.300 79.155 1.050 ;
      RECT 1.485 0.300 5.445 1.050 ;
    LAYER Metal2 ;
      RECT 28.415 19.640 30.145 19.840 ;
      RECT 29.855 18.800 60.865 19.000 ;
      RECT 27.455 18.800 29.185 19.000 ;
      RECT 27.935 17.960 28.705 18.160 ;
      RECT 30.335 17.960 60.385 18.160 ;
      RECT 28.895 17.120 30.625 17.320 ;
      RECT 20.255 16.700 52.705 16.900 ;
      RECT 19.775 15.860 53.905 16.060 ;
      RECT 1.535 15.440 3.265 15.640 ;
      RECT 2.975 14.600 80.065 14.800 ;
      RECT 0.200 14.600 2.305 14.800 ;
      RECT 3.455 13.760 80.065 13.960 ;
      RECT 0.200 13.760 1.825 13.960 ;
      RECT 2.015 12.920 3.745 13.120 ;
      RECT 52.565 1.560 79.540 12.200 ;
      RECT 8.500 7.880 38.235 12.200 ;
      RECT 27.500 10.980 27.700 12.200 ;
      RECT 27.980 10.980 28.180 12.200 ;
      RECT 0.620 1.150 28.325 12.200 ;
      RECT 1.100 1.560 28.075 12.200 ;
      RECT 20.300 10.980 20.500 12.200 ;
      RECT 52.940 10.980 53.140 12.200 ;
      RECT 52.315 1.150 80.020 12.200 ;
      RECT 52.460 10.980 52.660 12.200 ;
      RECT 60.140 11.700 60.340 12.200 ;
      RECT 60.620 11.700 60.820 12.200 ;
      RECT 7.000 4.050 18.350 9.890 ;
      RECT 62.290 4.050 73.640 9.890 ;
      RECT 46.990 4.050 58.340 9.890 ;
      RECT 22.300 4.050 33.650 9.890 ;
      RECT 18.475 2.125 22.175 6.340 ;
      RECT 58.465 2.125 62.165 6.340 ;
      RECT 10.825 2.125 18.725 4.250 ;
      RECT 50.815 2.125 58.715 4.250 ;
      RECT 21.925 2.125 29.825 4.250 ;
      RECT 61.915 2.125 69.815 4.250 ;
      RECT 42.405 7.880 72.140 10.980 ;
    LAYER Metal3 ;
      RECT 29.900 18.755 30.100 19.885 ;
      RECT 28.460 17.915 28.660 19.885 ;
      RECT 27.500 11.195 27.700 19.045 ;
      RECT 28.940 17.075 29.140 19.045 ;
      RECT 60.620 11.195 60.820 19.045 ;
      RECT 30.380 17.075 30.580 18.205 ;
      RECT 27.980 11.195 28.180 18.205 ;
      RECT 60.140 11.195 60.340 18.205 ;
      RECT 52.460 11.195 52.660 16.945 ;
      RECT 20.300 11.195 20.500 16.945 ;
      RECT 52.940 11.195 53.140 16.105 ;
      RECT 19.820 11.195 20.020 16.105 ;
      RECT 3.020 14.555 3.220 15.685 ;
      RECT 1.580 13.715 1.780 15.685 ;
      RECT 1.100 11.195 1.300 14.845 ;
      RECT 2.060 12.875 2.260 14.845 ;
      RECT 79.340 11.195 79.540 14.845 ;
      RECT 79.820 11.195 80.020 14.005 ;
      RECT 3.500 12.875 3.700 14.005 ;
      RECT 0.620 11.195 0.820 14.005 ;
  END
END ecl_div2

END LIBRARY
