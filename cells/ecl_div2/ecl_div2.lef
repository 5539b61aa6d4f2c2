VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_div2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ecl_div2 0.000 0.000 ;
  SIZE 78.720 BY 24.360 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 20.480 0.200 20.680 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 22.160 0.200 22.360 ;
    END
  END CKB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 52.460 10.980 52.660 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 51.980 10.980 52.180 11.700 ;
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
      RECT 1.485 12.240 3.845 12.300 ;
      RECT 36.405 11.260 38.765 12.300 ;
      RECT 39.955 11.260 42.315 12.300 ;
      RECT 74.875 12.240 77.235 12.300 ;
      RECT 27.975 7.860 33.500 11.690 ;
      RECT 1.485 7.860 26.745 11.690 ;
      RECT 22.050 7.860 27.705 11.690 ;
      RECT 51.015 7.860 56.670 11.690 ;
      RECT 45.220 7.860 50.745 11.690 ;
      RECT 51.975 7.860 77.235 11.690 ;
      RECT 45.270 10.140 48.970 10.580 ;
      RECT 29.750 10.140 33.450 10.580 ;
      RECT 14.450 10.140 18.150 10.580 ;
      RECT 60.570 10.140 64.270 10.580 ;
      RECT 36.405 10.230 38.765 10.490 ;
      RECT 39.955 10.230 42.315 10.490 ;
      RECT 67.340 7.860 71.970 10.465 ;
      RECT 6.750 7.860 11.380 10.465 ;
      RECT 9.225 8.335 9.925 9.890 ;
      RECT 7.375 8.335 8.075 9.890 ;
      RECT 30.325 8.335 31.025 9.890 ;
      RECT 15.025 8.335 15.725 9.890 ;
      RECT 16.875 8.335 17.575 9.890 ;
      RECT 22.675 8.335 23.375 9.890 ;
      RECT 24.525 8.335 25.225 9.890 ;
      RECT 32.175 8.335 32.875 9.890 ;
      RECT 45.845 8.335 46.545 9.890 ;
      RECT 55.345 8.335 56.045 9.890 ;
      RECT 61.145 8.335 61.845 9.890 ;
      RECT 47.695 8.335 48.395 9.890 ;
      RECT 62.995 8.335 63.695 9.890 ;
      RECT 53.495 8.335 54.195 9.890 ;
      RECT 68.795 8.335 69.495 9.890 ;
      RECT 70.645 8.335 71.345 9.890 ;
      RECT 1.485 1.820 20.270 6.345 ;
      RECT 58.450 1.820 77.235 6.345 ;
      RECT 10.625 3.930 14.325 4.370 ;
      RECT 56.705 3.930 60.485 4.370 ;
      RECT 18.235 3.930 22.015 4.370 ;
      RECT 25.925 3.930 29.625 4.370 ;
      RECT 64.395 3.930 68.095 4.370 ;
      RECT 49.095 3.930 52.795 4.370 ;
      RECT 57.320 2.125 58.020 3.680 ;
      RECT 51.520 2.125 52.220 3.680 ;
      RECT 18.850 2.125 19.550 3.680 ;
      RECT 20.700 2.125 21.400 3.680 ;
      RECT 49.670 2.125 50.370 3.680 ;
      RECT 28.350 2.125 29.050 3.680 ;
      RECT 26.500 2.125 27.200 3.680 ;
      RECT 59.170 2.125 59.870 3.680 ;
      RECT 13.050 2.125 13.750 3.680 ;
      RECT 11.200 2.125 11.900 3.680 ;
      RECT 66.820 2.125 67.520 3.680 ;
      RECT 64.970 2.125 65.670 3.680 ;
      RECT 25.875 1.105 29.675 1.890 ;
      RECT 10.575 1.515 14.375 1.890 ;
      RECT 49.045 1.105 52.845 1.890 ;
      RECT 18.225 0.735 22.025 1.890 ;
      RECT 56.695 0.735 60.495 1.890 ;
      RECT 64.345 1.515 68.145 1.890 ;
      RECT 72.275 0.300 77.235 1.050 ;
      RECT 1.485 0.300 6.445 1.050 ;
    LAYER Metal2 ;
      RECT 1.535 23.840 3.265 24.040 ;
      RECT 0.200 22.160 2.305 22.360 ;
      RECT 2.975 22.160 78.145 22.360 ;
      RECT 3.455 20.480 78.145 20.680 ;
      RECT 0.200 20.480 1.825 20.680 ;
      RECT 2.015 18.800 3.745 19.000 ;
      RECT 26.495 17.540 50.785 17.740 ;
      RECT 26.015 15.860 53.665 16.060 ;
      RECT 27.455 14.600 52.225 14.800 ;
      RECT 27.935 12.920 56.065 13.120 ;
      RECT 1.100 1.560 27.875 12.200 ;
      RECT 0.620 1.150 28.125 12.200 ;
      RECT 27.980 10.980 28.180 12.200 ;
      RECT 27.500 10.980 27.700 12.200 ;
      RECT 10.680 10.260 37.935 12.200 ;
      RECT 26.540 10.980 26.740 12.200 ;
      RECT 51.980 11.700 52.180 12.200 ;
      RECT 52.460 11.700 52.660 12.200 ;
      RECT 51.020 10.980 51.220 12.200 ;
      RECT 50.540 10.980 50.740 12.200 ;
      RECT 50.595 1.150 78.100 12.200 ;
      RECT 50.845 1.560 77.620 12.200 ;
      RECT 45.270 4.050 56.620 9.890 ;
      RECT 60.570 4.050 71.920 9.890 ;
      RECT 22.100 4.050 33.450 9.890 ;
      RECT 6.800 4.050 18.150 9.890 ;
      RECT 18.275 2.125 21.975 6.340 ;
      RECT 56.745 2.125 60.445 6.340 ;
      RECT 10.625 2.125 18.525 4.250 ;
      RECT 49.095 2.125 56.995 4.250 ;
      RECT 21.725 2.125 29.625 4.250 ;
      RECT 60.195 2.125 68.095 4.250 ;
      RECT 40.785 10.260 68.040 10.980 ;
    LAYER Metal3 ;
      RECT 3.020 22.115 3.220 24.085 ;
      RECT 1.580 20.435 1.780 24.085 ;
      RECT 0.620 11.195 0.820 22.405 ;
      RECT 2.060 18.755 2.260 22.405 ;
      RECT 77.900 11.195 78.100 22.405 ;
      RECT 77.420 11.195 77.620 20.725 ;
      RECT 3.500 18.755 3.700 20.725 ;
      RECT 1.100 11.195 1.300 20.725 ;
      RECT 50.540 11.195 50.740 17.785 ;
      RECT 26.540 11.195 26.740 17.785 ;
      RECT 51.020 11.195 51.220 16.105 ;
      RECT 26.060 11.195 26.260 16.105 ;
      RECT 51.980 11.195 52.180 14.845 ;
      RECT 27.500 11.195 27.700 14.845 ;
      RECT 52.460 11.195 52.660 13.165 ;
      RECT 27.980 11.195 28.180 13.165 ;
  END
END ecl_div2

END LIBRARY
