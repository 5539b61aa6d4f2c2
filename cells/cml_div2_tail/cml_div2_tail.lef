VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_div2_tail
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cml_div2_tail 0.000 0.000 ;
  SIZE 28.800 BY 16.380 ;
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
        RECT 28.600 14.180 28.800 14.380 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.600 13.760 28.800 13.960 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 28.800 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 28.800 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 28.800 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.580 9.230 1.540 12.300 ;
      RECT 11.955 10.670 12.915 12.300 ;
      RECT 14.980 9.230 15.940 12.300 ;
      RECT 26.355 10.670 27.315 12.300 ;
      RECT 21.255 6.395 21.465 11.270 ;
      RECT 6.855 6.395 7.065 11.270 ;
      RECT 4.860 5.960 6.585 11.270 ;
      RECT 17.290 9.800 18.105 11.270 ;
      RECT 9.255 8.625 11.455 11.270 ;
      RECT 18.375 9.800 19.710 11.270 ;
      RECT 7.335 7.185 8.985 11.270 ;
      RECT 3.975 9.800 5.310 11.270 ;
      RECT 19.260 5.960 20.985 11.270 ;
      RECT 21.735 7.185 23.385 11.270 ;
      RECT 2.890 9.800 3.705 11.270 ;
      RECT 23.655 8.625 25.855 11.270 ;
      RECT 24.600 6.730 24.810 9.370 ;
      RECT 10.200 6.730 10.410 9.370 ;
      RECT 7.895 4.565 11.455 9.370 ;
      RECT 8.380 6.730 8.590 9.370 ;
      RECT 22.780 6.730 22.990 9.370 ;
      RECT 3.085 6.730 3.295 9.370 ;
      RECT 22.295 4.565 25.855 9.370 ;
      RECT 19.305 6.730 19.515 9.370 ;
      RECT 2.040 4.565 5.600 9.370 ;
      RECT 17.485 6.730 17.695 9.370 ;
      RECT 4.905 6.730 5.115 9.370 ;
      RECT 16.440 4.565 20.000 9.370 ;
      RECT 11.955 8.640 12.915 8.900 ;
      RECT 26.355 8.640 27.315 8.900 ;
      RECT 14.980 7.200 15.940 7.460 ;
      RECT 0.580 7.200 1.540 7.460 ;
      RECT 21.960 5.895 23.580 6.185 ;
      RECT 7.560 5.895 9.180 6.185 ;
      RECT 18.970 1.190 23.870 5.690 ;
      RECT 20.475 3.730 20.685 5.690 ;
      RECT 22.155 3.730 22.365 5.690 ;
      RECT 23.175 3.730 23.385 5.690 ;
      RECT 6.075 3.730 6.285 5.690 ;
      RECT 5.055 3.730 5.265 5.690 ;
      RECT 19.455 3.730 19.665 5.690 ;
      RECT 4.570 1.190 9.470 5.690 ;
      RECT 7.755 3.730 7.965 5.690 ;
      RECT 8.775 3.730 8.985 5.690 ;
      RECT 22.880 1.190 23.090 3.150 ;
      RECT 19.820 1.190 20.030 3.150 ;
      RECT 20.840 1.190 21.050 3.150 ;
      RECT 21.860 1.190 22.070 3.150 ;
      RECT 5.420 1.190 5.630 3.150 ;
      RECT 6.440 1.190 6.650 3.150 ;
      RECT 7.460 1.190 7.670 3.150 ;
      RECT 8.480 1.190 8.690 3.150 ;
      RECT 9.525 0.300 24.135 2.315 ;
      RECT 5.225 0.735 8.885 0.945 ;
      RECT 19.625 0.735 23.285 0.945 ;
      RECT 4.375 0.300 4.585 2.315 ;
    LAYER Metal2 ;
      RECT 9.695 15.860 11.425 16.060 ;
      RECT 11.135 15.440 18.145 15.640 ;
      RECT 9.215 15.440 10.465 15.640 ;
      RECT 8.735 15.020 9.985 15.220 ;
      RECT 11.615 15.020 18.625 15.220 ;
      RECT 10.175 14.600 11.905 14.800 ;
      RECT 3.935 14.180 28.600 14.380 ;
      RECT 3.095 13.760 28.600 13.960 ;
      RECT 0.200 13.340 21.025 13.540 ;
      RECT 0.200 12.920 21.865 13.120 ;
      RECT 23.660 10.980 23.860 11.700 ;
      RECT 3.500 10.980 3.700 11.700 ;
      RECT 17.900 10.980 18.100 11.700 ;
      RECT 18.380 10.980 18.580 11.700 ;
      RECT 3.980 10.980 4.180 11.700 ;
      RECT 23.180 10.980 23.380 11.700 ;
      RECT 8.780 10.980 8.980 11.700 ;
      RECT 20.780 10.980 20.980 11.700 ;
      RECT 6.860 10.980 7.060 11.700 ;
      RECT 6.380 10.980 6.580 11.700 ;
      RECT 9.260 10.980 9.460 11.700 ;
      RECT 21.260 10.980 21.460 11.700 ;
      RECT 17.445 8.670 26.980 8.870 ;
      RECT 3.045 8.670 12.580 8.870 ;
      RECT 0.915 7.230 10.450 7.430 ;
      RECT 15.315 7.230 24.850 7.430 ;
      RECT 21.215 5.940 22.210 6.640 ;
      RECT 6.815 5.940 7.810 6.640 ;
      RECT 2.000 4.610 6.325 4.810 ;
      RECT 7.715 4.610 11.495 4.810 ;
      RECT 16.400 4.610 20.725 4.810 ;
      RECT 22.115 4.610 25.895 4.810 ;
      RECT 18.735 2.070 24.175 2.270 ;
      RECT 4.335 2.070 9.775 2.270 ;
    LAYER Metal3 ;
      RECT 11.180 15.390 11.380 16.110 ;
      RECT 9.740 14.975 9.940 16.105 ;
      RECT 9.260 11.195 9.460 15.685 ;
      RECT 10.220 14.555 10.420 15.685 ;
      RECT 17.900 11.195 18.100 15.685 ;
      RECT 11.660 14.550 11.860 15.270 ;
      RECT 18.380 11.195 18.580 15.265 ;
      RECT 8.780 11.195 8.980 15.265 ;
      RECT 23.180 11.195 23.380 14.425 ;
      RECT 3.980 11.195 4.180 14.425 ;
      RECT 23.660 11.195 23.860 14.005 ;
      RECT 3.500 11.195 3.700 14.005 ;
      RECT 20.780 11.195 20.980 13.585 ;
      RECT 6.860 11.195 7.060 13.585 ;
      RECT 21.260 11.195 21.460 13.165 ;
      RECT 6.380 11.195 6.580 13.165 ;
  END
END cml_div2_tail

END LIBRARY
