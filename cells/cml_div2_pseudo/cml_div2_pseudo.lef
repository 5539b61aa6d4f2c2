VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_div2_pseudo
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cml_div2_pseudo 0.000 0.000 ;
  SIZE 34.560 BY 20.160 ;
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
        RECT 23.180 10.980 23.380 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.700 10.980 22.900 11.700 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 34.560 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 34.560 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 34.560 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.580 6.820 1.540 12.300 ;
      RECT 14.895 8.260 15.855 12.300 ;
      RECT 18.705 8.260 19.665 12.300 ;
      RECT 33.020 6.820 33.980 12.300 ;
      RECT 8.775 3.485 8.985 11.270 ;
      RECT 2.890 6.890 4.665 11.270 ;
      RECT 4.935 6.890 7.350 11.270 ;
      RECT 9.255 4.275 11.385 11.270 ;
      RECT 11.655 5.715 14.395 11.270 ;
      RECT 6.780 3.050 8.505 11.270 ;
      RECT 25.575 3.485 25.785 11.270 ;
      RECT 26.055 3.050 27.780 11.270 ;
      RECT 27.210 6.890 29.625 11.270 ;
      RECT 29.895 6.890 31.670 11.270 ;
      RECT 20.165 5.715 22.905 11.270 ;
      RECT 23.175 4.275 25.305 11.270 ;
      RECT 11.320 3.820 11.530 6.460 ;
      RECT 10.300 3.820 10.510 6.460 ;
      RECT 12.630 3.820 12.840 6.460 ;
      RECT 28.425 3.820 28.635 6.460 ;
      RECT 9.815 1.655 14.395 6.460 ;
      RECT 13.650 3.820 13.860 6.460 ;
      RECT 24.050 3.820 24.260 6.460 ;
      RECT 23.030 3.820 23.240 6.460 ;
      RECT 21.720 3.820 21.930 6.460 ;
      RECT 20.165 1.655 24.745 6.460 ;
      RECT 20.700 3.820 20.910 6.460 ;
      RECT 5.925 3.820 6.135 6.460 ;
      RECT 30.245 3.820 30.455 6.460 ;
      RECT 31.265 3.820 31.475 6.460 ;
      RECT 27.405 3.820 27.615 6.460 ;
      RECT 26.920 1.655 32.520 6.460 ;
      RECT 4.105 3.820 4.315 6.460 ;
      RECT 6.945 3.820 7.155 6.460 ;
      RECT 2.040 1.655 7.640 6.460 ;
      RECT 3.085 3.820 3.295 6.460 ;
      RECT 18.705 5.730 19.665 5.990 ;
      RECT 14.895 5.730 15.855 5.990 ;
      RECT 0.580 4.290 1.540 4.550 ;
      RECT 33.020 4.290 33.980 4.550 ;
      RECT 9.480 2.985 11.100 3.275 ;
      RECT 23.460 2.985 25.080 3.275 ;
      RECT 7.995 0.820 8.205 2.780 ;
      RECT 6.975 0.820 7.185 2.780 ;
      RECT 23.655 0.820 23.865 2.780 ;
      RECT 24.675 0.820 24.885 2.780 ;
      RECT 9.675 0.820 9.885 2.780 ;
      RECT 10.695 0.820 10.905 2.780 ;
      RECT 27.375 0.820 27.585 2.780 ;
      RECT 26.355 0.820 26.565 2.780 ;
      RECT 9.190 0.300 28.070 2.780 ;
      RECT 6.490 0.300 8.690 2.780 ;
    LAYER Metal2 ;
      RECT 11.615 19.640 29.665 19.840 ;
      RECT 11.135 18.800 30.865 19.000 ;
      RECT 5.375 18.380 7.105 18.580 ;
      RECT 4.415 17.540 6.145 17.740 ;
      RECT 6.815 17.540 23.425 17.740 ;
      RECT 7.295 16.700 22.945 16.900 ;
      RECT 4.895 16.700 5.665 16.900 ;
      RECT 5.855 15.860 7.585 16.060 ;
      RECT 12.095 15.440 13.825 15.640 ;
      RECT 13.535 14.600 26.305 14.800 ;
      RECT 0.200 14.600 12.865 14.800 ;
      RECT 14.015 13.760 26.305 13.960 ;
      RECT 0.200 13.760 12.385 13.960 ;
      RECT 12.575 12.920 14.305 13.120 ;
      RECT 26.060 10.980 26.260 11.700 ;
      RECT 25.580 10.980 25.780 11.700 ;
      RECT 8.780 10.980 8.980 11.700 ;
      RECT 8.300 10.980 8.500 11.700 ;
      RECT 11.660 10.980 11.860 11.700 ;
      RECT 11.180 10.980 11.380 11.700 ;
      RECT 4.940 10.980 5.140 11.700 ;
      RECT 4.460 10.980 4.660 11.700 ;
      RECT 29.900 10.980 30.100 11.700 ;
      RECT 29.420 10.980 29.620 11.700 ;
      RECT 19.040 5.760 31.515 5.960 ;
      RECT 3.045 5.760 15.520 5.960 ;
      RECT 0.915 4.320 13.900 4.520 ;
      RECT 20.660 4.320 33.645 4.520 ;
      RECT 8.735 3.030 9.730 3.730 ;
      RECT 24.830 3.030 25.825 3.730 ;
      RECT 20.125 1.700 24.925 1.900 ;
      RECT 26.315 1.700 32.560 1.900 ;
      RECT 9.635 1.700 14.435 1.900 ;
      RECT 2.000 1.700 8.245 1.900 ;
    LAYER Metal3 ;
      RECT 11.660 11.195 11.860 19.885 ;
      RECT 29.420 11.195 29.620 19.885 ;
      RECT 11.180 11.195 11.380 19.045 ;
      RECT 29.900 11.195 30.100 19.045 ;
      RECT 5.420 16.655 5.620 18.625 ;
      RECT 6.860 17.495 7.060 18.625 ;
      RECT 4.460 11.195 4.660 17.785 ;
      RECT 23.180 11.195 23.380 17.785 ;
      RECT 5.900 15.815 6.100 17.785 ;
      RECT 4.940 11.195 5.140 16.945 ;
      RECT 7.340 15.815 7.540 16.945 ;
      RECT 22.700 11.195 22.900 16.945 ;
      RECT 13.580 14.555 13.780 15.685 ;
      RECT 12.140 13.715 12.340 15.685 ;
      RECT 8.300 11.195 8.500 14.845 ;
      RECT 12.620 12.875 12.820 14.845 ;
      RECT 26.060 11.195 26.260 14.845 ;
      RECT 25.580 11.195 25.780 14.005 ;
      RECT 14.060 12.875 14.260 14.005 ;
      RECT 8.780 11.195 8.980 14.005 ;
  END
END cml_div2_pseudo

END LIBRARY
