VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_div2_pseudo
  CLASS BLOCK ;
  ORIGIN -0.000 -0.000 ;
  FOREIGN cml_div2_pseudo 0.000 0.000 ;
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
      RECT 0.580 7.290 1.540 12.300 ;
      RECT 11.955 7.790 12.915 12.300 ;
      RECT 14.980 7.290 15.940 12.300 ;
      RECT 26.355 7.790 27.315 12.300 ;
      RECT 19.260 3.050 20.985 11.270 ;
      RECT 2.890 6.890 3.705 11.270 ;
      RECT 6.855 3.485 7.065 11.270 ;
      RECT 4.860 3.050 6.585 11.270 ;
      RECT 21.255 3.485 21.465 11.270 ;
      RECT 9.255 5.245 11.455 11.270 ;
      RECT 17.290 6.890 18.105 11.270 ;
      RECT 23.655 5.245 25.855 11.270 ;
      RECT 7.335 4.745 8.985 11.270 ;
      RECT 21.735 4.745 23.385 11.270 ;
      RECT 18.375 6.890 19.710 11.270 ;
      RECT 3.975 6.890 5.310 11.270 ;
      RECT 24.600 3.820 24.810 6.460 ;
      RECT 22.780 3.820 22.990 6.460 ;
      RECT 22.295 1.655 25.855 6.460 ;
      RECT 19.305 3.820 19.515 6.460 ;
      RECT 10.200 3.820 10.410 6.460 ;
      RECT 17.485 3.820 17.695 6.460 ;
      RECT 16.440 1.655 20.000 6.460 ;
      RECT 3.085 3.820 3.295 6.460 ;
      RECT 2.040 1.655 5.600 6.460 ;
      RECT 4.905 3.820 5.115 6.460 ;
      RECT 8.380 3.820 8.590 6.460 ;
      RECT 7.895 1.655 11.455 6.460 ;
      RECT 11.955 5.260 12.915 5.520 ;
      RECT 26.355 5.260 27.315 5.520 ;
      RECT 0.580 4.760 1.540 5.020 ;
      RECT 14.980 4.760 15.940 5.020 ;
      RECT 21.960 2.985 23.580 3.275 ;
      RECT 7.560 2.985 9.180 3.275 ;
      RECT 7.755 0.820 7.965 2.780 ;
      RECT 22.155 0.820 22.365 2.780 ;
      RECT 23.175 0.820 23.385 2.780 ;
      RECT 5.055 0.820 5.265 2.780 ;
      RECT 6.075 0.820 6.285 2.780 ;
      RECT 8.775 0.820 8.985 2.780 ;
      RECT 7.270 0.300 23.870 2.780 ;
      RECT 19.455 0.820 19.665 2.780 ;
      RECT 20.475 0.820 20.685 2.780 ;
      RECT 4.570 0.300 6.770 2.780 ;
    LAYER Metal2 ;
      RECT 9.695 15.860 11.425 16.060 ;
      RECT 11.135 15.440 18.145 15.640 ;
      RECT 9.215 15.440 10.465 15.640 ;
      RECT 11.615 15.020 18.625 15.220 ;
      RECT 8.735 15.020 9.985 15.220 ;
      RECT 10.175 14.600 11.905 14.800 ;
      RECT 3.935 14.180 28.600 14.380 ;
      RECT 3.095 13.760 28.600 13.960 ;
      RECT 0.200 13.340 21.025 13.540 ;
      RECT 0.200 12.920 21.865 13.120 ;
      RECT 23.660 10.980 23.860 11.700 ;
      RECT 6.380 10.980 6.580 11.700 ;
      RECT 23.180 10.980 23.380 11.700 ;
      RECT 20.780 10.980 20.980 11.700 ;
      RECT 18.380 10.980 18.580 11.700 ;
      RECT 17.900 10.980 18.100 11.700 ;
      RECT 6.860 10.980 7.060 11.700 ;
      RECT 21.260 10.980 21.460 11.700 ;
      RECT 3.500 10.980 3.700 11.700 ;
      RECT 3.980 10.980 4.180 11.700 ;
      RECT 8.780 10.980 8.980 11.700 ;
      RECT 9.260 10.980 9.460 11.700 ;
      RECT 3.045 5.290 12.580 5.490 ;
      RECT 17.445 5.290 26.980 5.490 ;
      RECT 0.915 4.790 10.450 4.990 ;
      RECT 15.315 4.790 24.850 4.990 ;
      RECT 6.815 3.030 7.810 3.730 ;
      RECT 21.215 3.030 22.210 3.730 ;
      RECT 22.115 1.700 25.895 1.900 ;
      RECT 16.400 1.700 20.725 1.900 ;
      RECT 7.715 1.700 11.495 1.900 ;
      RECT 2.000 1.700 6.325 1.900 ;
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
END cml_div2_pseudo

END LIBRARY
