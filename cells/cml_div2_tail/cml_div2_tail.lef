VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_div2_tail
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cml_div2_tail 0.000 0.000 ;
  SIZE 30.720 BY 16.380 ;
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
        RECT 30.520 14.180 30.720 14.380 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.520 13.760 30.720 13.960 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 30.720 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 30.720 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 30.720 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.580 10.230 1.540 12.300 ;
      RECT 12.975 11.670 13.935 12.300 ;
      RECT 15.940 10.230 16.900 12.300 ;
      RECT 28.335 11.670 29.295 12.300 ;
      RECT 7.335 7.185 9.465 11.270 ;
      RECT 22.215 6.395 22.425 11.270 ;
      RECT 9.735 8.625 12.475 11.270 ;
      RECT 4.860 5.960 6.585 11.270 ;
      RECT 6.855 6.395 7.065 11.270 ;
      RECT 18.250 9.800 19.065 11.270 ;
      RECT 19.335 9.800 20.670 11.270 ;
      RECT 22.695 7.185 24.825 11.270 ;
      RECT 25.095 8.625 27.835 11.270 ;
      RECT 20.220 5.960 21.945 11.270 ;
      RECT 2.890 9.800 3.705 11.270 ;
      RECT 3.975 9.800 5.310 11.270 ;
      RECT 9.400 6.730 9.610 9.370 ;
      RECT 4.905 6.730 5.115 9.370 ;
      RECT 8.380 6.730 8.590 9.370 ;
      RECT 10.710 6.730 10.920 9.370 ;
      RECT 11.730 6.730 11.940 9.370 ;
      RECT 3.085 6.730 3.295 9.370 ;
      RECT 24.760 6.730 24.970 9.370 ;
      RECT 23.740 6.730 23.950 9.370 ;
      RECT 26.070 6.730 26.280 9.370 ;
      RECT 20.265 6.730 20.475 9.370 ;
      RECT 23.255 4.565 27.835 9.370 ;
      RECT 27.090 6.730 27.300 9.370 ;
      RECT 7.895 4.565 12.475 9.370 ;
      RECT 2.040 4.565 5.600 9.370 ;
      RECT 18.445 6.730 18.655 9.370 ;
      RECT 17.400 4.565 20.960 9.370 ;
      RECT 12.975 8.640 13.935 8.900 ;
      RECT 28.335 8.640 29.295 8.900 ;
      RECT 0.580 7.200 1.540 7.460 ;
      RECT 15.940 7.200 16.900 7.460 ;
      RECT 22.920 5.895 24.540 6.185 ;
      RECT 7.560 5.895 9.180 6.185 ;
      RECT 19.930 1.190 24.830 5.690 ;
      RECT 23.115 3.730 23.325 5.690 ;
      RECT 24.135 3.730 24.345 5.690 ;
      RECT 7.755 3.730 7.965 5.690 ;
      RECT 5.055 3.730 5.265 5.690 ;
      RECT 6.075 3.730 6.285 5.690 ;
      RECT 4.570 1.190 9.470 5.690 ;
      RECT 8.775 3.730 8.985 5.690 ;
      RECT 20.415 3.730 20.625 5.690 ;
      RECT 21.435 3.730 21.645 5.690 ;
      RECT 23.840 1.190 24.050 3.150 ;
      RECT 20.780 1.190 20.990 3.150 ;
      RECT 21.800 1.190 22.010 3.150 ;
      RECT 22.820 1.190 23.030 3.150 ;
      RECT 8.480 1.190 8.690 3.150 ;
      RECT 7.460 1.190 7.670 3.150 ;
      RECT 6.440 1.190 6.650 3.150 ;
      RECT 5.420 1.190 5.630 3.150 ;
      RECT 19.735 0.300 19.945 2.315 ;
      RECT 24.885 0.300 25.095 2.315 ;
      RECT 9.525 0.300 9.735 2.315 ;
      RECT 20.585 0.735 24.245 0.945 ;
      RECT 5.225 0.735 8.885 0.945 ;
      RECT 4.375 0.300 4.585 2.315 ;
    LAYER Metal2 ;
      RECT 10.175 15.860 11.905 16.060 ;
      RECT 11.615 15.440 19.105 15.640 ;
      RECT 9.695 15.440 10.945 15.640 ;
      RECT 9.215 15.020 10.465 15.220 ;
      RECT 12.095 15.020 19.585 15.220 ;
      RECT 10.655 14.600 12.385 14.800 ;
      RECT 3.935 14.180 30.520 14.380 ;
      RECT 3.095 13.760 30.520 13.960 ;
      RECT 0.200 13.340 21.985 13.540 ;
      RECT 0.200 12.920 22.825 13.120 ;
      RECT 25.100 10.980 25.300 11.700 ;
      RECT 3.500 10.980 3.700 11.700 ;
      RECT 18.860 10.980 19.060 11.700 ;
      RECT 19.340 10.980 19.540 11.700 ;
      RECT 3.980 10.980 4.180 11.700 ;
      RECT 24.620 10.980 24.820 11.700 ;
      RECT 6.860 10.980 7.060 11.700 ;
      RECT 21.740 10.980 21.940 11.700 ;
      RECT 6.380 10.980 6.580 11.700 ;
      RECT 9.740 10.980 9.940 11.700 ;
      RECT 9.260 10.980 9.460 11.700 ;
      RECT 22.220 10.980 22.420 11.700 ;
      RECT 18.405 8.670 28.960 8.870 ;
      RECT 3.045 8.670 13.600 8.870 ;
      RECT 0.915 7.230 11.980 7.430 ;
      RECT 16.275 7.230 27.340 7.430 ;
      RECT 6.815 5.940 7.810 6.640 ;
      RECT 22.175 5.940 23.170 6.640 ;
      RECT 2.000 4.610 6.325 4.810 ;
      RECT 7.715 4.610 12.515 4.810 ;
      RECT 17.360 4.610 21.685 4.810 ;
      RECT 23.075 4.610 27.875 4.810 ;
      RECT 19.695 2.070 25.135 2.270 ;
      RECT 4.335 2.070 9.775 2.270 ;
    LAYER Metal3 ;
      RECT 11.660 15.390 11.860 16.110 ;
      RECT 10.220 14.975 10.420 16.105 ;
      RECT 9.740 11.195 9.940 15.685 ;
      RECT 10.700 14.555 10.900 15.685 ;
      RECT 18.860 11.195 19.060 15.685 ;
      RECT 12.140 14.550 12.340 15.270 ;
      RECT 19.340 11.195 19.540 15.265 ;
      RECT 9.260 11.195 9.460 15.265 ;
      RECT 24.620 11.195 24.820 14.425 ;
      RECT 3.980 11.195 4.180 14.425 ;
      RECT 25.100 11.195 25.300 14.005 ;
      RECT 3.500 11.195 3.700 14.005 ;
      RECT 21.740 11.195 21.940 13.585 ;
      RECT 6.860 11.195 7.060 13.585 ;
      RECT 22.220 11.195 22.420 13.165 ;
      RECT 6.380 11.195 6.580 13.165 ;
  END
END cml_div2_tail

END LIBRARY
