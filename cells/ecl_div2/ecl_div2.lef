VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_div2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ecl_div2 0.000 0.000 ;
  SIZE 78.720 BY 20.160 ;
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
        RECT 58.700 10.980 58.900 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 58.220 10.980 58.420 11.700 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 78.720 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 78.720 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 78.720 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.485 12.240 3.645 12.300 ;
      RECT 36.205 11.260 38.365 12.300 ;
      RECT 40.355 11.260 42.515 12.300 ;
      RECT 75.075 12.240 77.235 12.300 ;
      RECT 27.495 7.860 33.300 11.690 ;
      RECT 1.485 7.860 25.600 11.690 ;
      RECT 21.850 7.860 27.225 11.690 ;
      RECT 51.495 7.860 56.870 11.690 ;
      RECT 45.420 7.860 51.225 11.690 ;
      RECT 53.120 7.860 77.235 11.690 ;
      RECT 6.600 10.140 10.300 10.580 ;
      RECT 45.470 10.140 49.170 10.580 ;
      RECT 68.420 10.140 72.120 10.580 ;
      RECT 29.550 10.140 33.250 10.580 ;
      RECT 40.355 10.230 42.515 10.490 ;
      RECT 36.205 10.230 38.365 10.490 ;
      RECT 30.125 8.335 30.825 9.890 ;
      RECT 16.675 8.335 17.375 9.890 ;
      RECT 14.825 8.335 15.525 9.890 ;
      RECT 22.475 8.335 23.175 9.890 ;
      RECT 31.975 8.335 32.675 9.890 ;
      RECT 24.325 8.335 25.025 9.890 ;
      RECT 9.025 8.335 9.725 9.890 ;
      RECT 7.175 8.335 7.875 9.890 ;
      RECT 46.045 8.335 46.745 9.890 ;
      RECT 55.545 8.335 56.245 9.890 ;
      RECT 70.845 8.335 71.545 9.890 ;
      RECT 68.995 8.335 69.695 9.890 ;
      RECT 63.195 8.335 63.895 9.890 ;
      RECT 61.345 8.335 62.045 9.890 ;
      RECT 53.695 8.335 54.395 9.890 ;
      RECT 47.895 8.335 48.595 9.890 ;
      RECT 14.200 7.860 20.270 8.100 ;
      RECT 58.450 7.860 64.520 8.100 ;
      RECT 58.650 1.820 77.235 6.345 ;
      RECT 1.485 1.820 20.070 6.345 ;
      RECT 25.725 3.930 29.425 4.370 ;
      RECT 10.425 3.930 14.125 4.370 ;
      RECT 56.905 3.930 60.685 4.370 ;
      RECT 49.295 3.930 52.995 4.370 ;
      RECT 18.035 3.930 21.815 4.370 ;
      RECT 64.595 3.930 68.295 4.370 ;
      RECT 49.870 2.125 50.570 3.680 ;
      RECT 18.650 2.125 19.350 3.680 ;
      RECT 57.520 2.125 58.220 3.680 ;
      RECT 20.500 2.125 21.200 3.680 ;
      RECT 12.850 2.125 13.550 3.680 ;
      RECT 28.150 2.125 28.850 3.680 ;
      RECT 26.300 2.125 27.000 3.680 ;
      RECT 59.370 2.125 60.070 3.680 ;
      RECT 51.720 2.125 52.420 3.680 ;
      RECT 11.000 2.125 11.700 3.680 ;
      RECT 65.170 2.125 65.870 3.680 ;
      RECT 67.020 2.125 67.720 3.680 ;
      RECT 10.375 1.515 14.175 1.890 ;
      RECT 25.675 1.105 29.475 1.890 ;
      RECT 18.025 0.735 21.825 1.890 ;
      RECT 49.245 1.105 53.045 1.890 ;
      RECT 56.895 0.735 60.695 1.890 ;
      RECT 64.545 1.515 68.345 1.890 ;
      RECT 72.475 0.300 77.235 1.050 ;
      RECT 1.485 0.300 6.245 1.050 ;
    LAYER Metal2 ;
      RECT 27.935 19.640 29.665 19.840 ;
      RECT 29.375 18.800 58.945 19.000 ;
      RECT 26.975 18.800 28.705 19.000 ;
      RECT 27.455 17.960 28.225 18.160 ;
      RECT 29.855 17.960 58.465 18.160 ;
      RECT 28.415 17.120 30.145 17.320 ;
      RECT 20.255 16.700 51.265 16.900 ;
      RECT 19.775 15.860 52.465 16.060 ;
      RECT 1.535 15.440 3.265 15.640 ;
      RECT 0.200 14.600 2.305 14.800 ;
      RECT 2.975 14.600 78.145 14.800 ;
      RECT 3.455 13.760 78.145 13.960 ;
      RECT 0.200 13.760 1.825 13.960 ;
      RECT 2.015 12.920 3.745 13.120 ;
      RECT 51.045 1.560 77.620 12.200 ;
      RECT 8.100 7.880 37.635 12.200 ;
      RECT 27.020 10.980 27.220 12.200 ;
      RECT 27.500 10.980 27.700 12.200 ;
      RECT 0.620 1.150 27.925 12.200 ;
      RECT 1.100 1.560 27.675 12.200 ;
      RECT 20.300 10.980 20.500 12.200 ;
      RECT 51.500 10.980 51.700 12.200 ;
      RECT 50.795 1.150 78.100 12.200 ;
      RECT 51.020 10.980 51.220 12.200 ;
      RECT 58.220 11.700 58.420 12.200 ;
      RECT 58.700 11.700 58.900 12.200 ;
      RECT 6.600 4.050 17.950 9.890 ;
      RECT 60.770 4.050 72.120 9.890 ;
      RECT 45.470 4.050 56.820 9.890 ;
      RECT 21.900 4.050 33.250 9.890 ;
      RECT 18.075 2.125 21.775 6.340 ;
      RECT 56.945 2.125 60.645 6.340 ;
      RECT 10.425 2.125 18.325 4.250 ;
      RECT 49.295 2.125 57.195 4.250 ;
      RECT 21.525 2.125 29.425 4.250 ;
      RECT 60.395 2.125 68.295 4.250 ;
      RECT 41.085 7.880 70.620 10.980 ;
    LAYER Metal3 ;
      RECT 29.420 18.755 29.620 19.885 ;
      RECT 27.980 17.915 28.180 19.885 ;
      RECT 27.020 11.195 27.220 19.045 ;
      RECT 28.460 17.075 28.660 19.045 ;
      RECT 58.700 11.195 58.900 19.045 ;
      RECT 29.900 17.075 30.100 18.205 ;
      RECT 27.500 11.195 27.700 18.205 ;
      RECT 58.220 11.195 58.420 18.205 ;
      RECT 51.020 11.195 51.220 16.945 ;
      RECT 20.300 11.195 20.500 16.945 ;
      RECT 51.500 11.195 51.700 16.105 ;
      RECT 19.820 11.195 20.020 16.105 ;
      RECT 3.020 14.555 3.220 15.685 ;
      RECT 1.580 13.715 1.780 15.685 ;
      RECT 0.620 11.195 0.820 14.845 ;
      RECT 2.060 12.875 2.260 14.845 ;
      RECT 77.900 11.195 78.100 14.845 ;
      RECT 77.420 11.195 77.620 14.005 ;
      RECT 3.500 12.875 3.700 14.005 ;
      RECT 1.100 11.195 1.300 14.005 ;
  END
END ecl_div2

END LIBRARY
