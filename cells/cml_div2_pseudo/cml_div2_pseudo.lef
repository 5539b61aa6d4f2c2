VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_div2_pseudo
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cml_div2_pseudo 0.000 0.000 ;
  SIZE 34.560 BY 16.380 ;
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
        RECT 34.360 14.180 34.560 14.380 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.360 13.760 34.560 13.960 ;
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
      RECT 17.860 6.820 18.820 12.300 ;
      RECT 32.175 8.260 33.135 12.300 ;
      RECT 8.775 3.485 8.985 11.270 ;
      RECT 2.890 6.890 4.665 11.270 ;
      RECT 4.935 6.890 7.350 11.270 ;
      RECT 9.255 4.275 11.385 11.270 ;
      RECT 11.655 5.715 14.395 11.270 ;
      RECT 6.780 3.050 8.505 11.270 ;
      RECT 26.055 3.485 26.265 11.270 ;
      RECT 24.060 3.050 25.785 11.270 ;
      RECT 22.215 6.890 24.630 11.270 ;
      RECT 20.170 6.890 21.945 11.270 ;
      RECT 28.935 5.715 31.675 11.270 ;
      RECT 26.535 4.275 28.665 11.270 ;
      RECT 11.320 3.820 11.530 6.460 ;
      RECT 10.300 3.820 10.510 6.460 ;
      RECT 12.630 3.820 12.840 6.460 ;
      RECT 23.205 3.820 23.415 6.460 ;
      RECT 9.815 1.655 14.395 6.460 ;
      RECT 13.650 3.820 13.860 6.460 ;
      RECT 27.580 3.820 27.790 6.460 ;
      RECT 28.600 3.820 28.810 6.460 ;
      RECT 29.910 3.820 30.120 6.460 ;
      RECT 27.095 1.655 31.675 6.460 ;
      RECT 30.930 3.820 31.140 6.460 ;
      RECT 5.925 3.820 6.135 6.460 ;
      RECT 21.385 3.820 21.595 6.460 ;
      RECT 20.365 3.820 20.575 6.460 ;
      RECT 24.225 3.820 24.435 6.460 ;
      RECT 19.320 1.655 24.920 6.460 ;
      RECT 4.105 3.820 4.315 6.460 ;
      RECT 6.945 3.820 7.155 6.460 ;
      RECT 2.040 1.655 7.640 6.460 ;
      RECT 3.085 3.820 3.295 6.460 ;
      RECT 32.175 5.730 33.135 5.990 ;
      RECT 14.895 5.730 15.855 5.990 ;
      RECT 0.580 4.290 1.540 4.550 ;
      RECT 17.860 4.290 18.820 4.550 ;
      RECT 9.480 2.985 11.100 3.275 ;
      RECT 26.760 2.985 28.380 3.275 ;
      RECT 7.995 0.820 8.205 2.780 ;
      RECT 6.975 0.820 7.185 2.780 ;
      RECT 27.975 0.820 28.185 2.780 ;
      RECT 26.955 0.820 27.165 2.780 ;
      RECT 9.675 0.820 9.885 2.780 ;
      RECT 10.695 0.820 10.905 2.780 ;
      RECT 24.255 0.820 24.465 2.780 ;
      RECT 25.275 0.820 25.485 2.780 ;
      RECT 9.190 0.300 28.670 2.780 ;
      RECT 6.490 0.300 8.690 2.780 ;
    LAYER Metal2 ;
      RECT 12.095 15.860 13.825 16.060 ;
      RECT 13.535 15.440 21.985 15.640 ;
      RECT 11.615 15.440 12.865 15.640 ;
      RECT 14.015 15.020 22.465 15.220 ;
      RECT 11.135 15.020 12.385 15.220 ;
      RECT 12.575 14.600 14.305 14.800 ;
      RECT 4.895 14.180 34.360 14.380 ;
      RECT 4.055 13.760 34.360 13.960 ;
      RECT 0.200 13.340 25.825 13.540 ;
      RECT 0.200 12.920 26.665 13.120 ;
      RECT 8.300 10.980 8.500 11.700 ;
      RECT 8.780 10.980 8.980 11.700 ;
      RECT 11.660 10.980 11.860 11.700 ;
      RECT 11.180 10.980 11.380 11.700 ;
      RECT 4.940 10.980 5.140 11.700 ;
      RECT 4.460 10.980 4.660 11.700 ;
      RECT 25.580 10.980 25.780 11.700 ;
      RECT 26.060 10.980 26.260 11.700 ;
      RECT 28.940 10.980 29.140 11.700 ;
      RECT 28.460 10.980 28.660 11.700 ;
      RECT 21.740 10.980 21.940 11.700 ;
      RECT 22.220 10.980 22.420 11.700 ;
      RECT 3.045 5.760 15.520 5.960 ;
      RECT 20.325 5.760 32.800 5.960 ;
      RECT 0.915 4.320 13.900 4.520 ;
      RECT 18.195 4.320 31.180 4.520 ;
      RECT 8.735 3.030 9.730 3.730 ;
      RECT 26.015 3.030 27.010 3.730 ;
      RECT 26.915 1.700 31.715 1.900 ;
      RECT 19.280 1.700 25.525 1.900 ;
      RECT 9.635 1.700 14.435 1.900 ;
      RECT 2.000 1.700 8.245 1.900 ;
    LAYER Metal3 ;
      RECT 13.580 15.390 13.780 16.110 ;
      RECT 12.140 14.975 12.340 16.105 ;
      RECT 11.660 11.195 11.860 15.685 ;
      RECT 12.620 14.555 12.820 15.685 ;
      RECT 21.740 11.195 21.940 15.685 ;
      RECT 14.060 14.550 14.260 15.270 ;
      RECT 22.220 11.195 22.420 15.265 ;
      RECT 11.180 11.195 11.380 15.265 ;
      RECT 28.460 11.195 28.660 14.425 ;
      RECT 4.940 11.195 5.140 14.425 ;
      RECT 28.940 11.195 29.140 14.005 ;
      RECT 4.460 11.195 4.660 14.005 ;
      RECT 25.580 11.195 25.780 13.585 ;
      RECT 8.780 11.195 8.980 13.585 ;
      RECT 26.060 11.195 26.260 13.165 ;
      RECT 8.300 11.195 8.500 13.165 ;
  END
END cml_div2_pseudo

END LIBRARY
