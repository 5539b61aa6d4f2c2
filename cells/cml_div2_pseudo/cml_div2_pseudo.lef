VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_div2_pseudo
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cml_div2_pseudo 0.000 0.000 ;
  SIZE 32.640 BY 16.380 ;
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
        RECT 32.440 14.180 32.640 14.380 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.440 13.760 32.640 13.960 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 32.640 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 32.640 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 32.640 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.580 6.820 1.540 12.300 ;
      RECT 13.875 8.260 14.835 12.300 ;
      RECT 16.900 6.820 17.860 12.300 ;
      RECT 30.195 8.260 31.155 12.300 ;
      RECT 25.575 4.275 27.225 11.270 ;
      RECT 27.495 5.715 29.695 11.270 ;
      RECT 23.100 3.050 24.825 11.270 ;
      RECT 25.095 3.485 25.305 11.270 ;
      RECT 21.255 6.890 23.670 11.270 ;
      RECT 19.210 6.890 20.985 11.270 ;
      RECT 6.780 3.050 8.505 11.270 ;
      RECT 11.175 5.715 13.375 11.270 ;
      RECT 9.255 4.275 10.905 11.270 ;
      RECT 4.935 6.890 7.350 11.270 ;
      RECT 2.890 6.890 4.665 11.270 ;
      RECT 8.775 3.485 8.985 11.270 ;
      RECT 6.945 3.820 7.155 6.460 ;
      RECT 10.300 3.820 10.510 6.460 ;
      RECT 12.120 3.820 12.330 6.460 ;
      RECT 9.815 1.655 13.375 6.460 ;
      RECT 5.925 3.820 6.135 6.460 ;
      RECT 26.620 3.820 26.830 6.460 ;
      RECT 28.440 3.820 28.650 6.460 ;
      RECT 22.245 3.820 22.455 6.460 ;
      RECT 18.360 1.655 23.960 6.460 ;
      RECT 19.405 3.820 19.615 6.460 ;
      RECT 20.425 3.820 20.635 6.460 ;
      RECT 23.265 3.820 23.475 6.460 ;
      RECT 26.135 1.655 29.695 6.460 ;
      RECT 4.105 3.820 4.315 6.460 ;
      RECT 3.085 3.820 3.295 6.460 ;
      RECT 2.040 1.655 7.640 6.460 ;
      RECT 13.875 5.730 14.835 5.990 ;
      RECT 30.195 5.730 31.155 5.990 ;
      RECT 16.900 4.290 17.860 4.550 ;
      RECT 0.580 4.290 1.540 4.550 ;
      RECT 9.480 2.985 11.100 3.275 ;
      RECT 25.800 2.985 27.420 3.275 ;
      RECT 27.015 0.820 27.225 2.780 ;
      RECT 25.510 0.300 27.710 2.780 ;
      RECT 25.995 0.820 26.205 2.780 ;
      RECT 6.975 0.820 7.185 2.780 ;
      RECT 7.995 0.820 8.205 2.780 ;
      RECT 6.490 0.300 8.690 2.780 ;
      RECT 9.675 0.820 9.885 2.780 ;
      RECT 9.190 0.300 11.390 2.780 ;
      RECT 22.810 0.300 25.010 2.780 ;
      RECT 23.295 0.820 23.505 2.780 ;
      RECT 24.315 0.820 24.525 2.780 ;
      RECT 10.695 0.820 10.905 2.780 ;
    LAYER Metal2 ;
      RECT 11.615 15.860 13.345 16.060 ;
      RECT 13.055 15.440 21.025 15.640 ;
      RECT 11.135 15.440 12.385 15.640 ;
      RECT 13.535 15.020 21.505 15.220 ;
      RECT 10.655 15.020 11.905 15.220 ;
      RECT 12.095 14.600 13.825 14.800 ;
      RECT 4.895 14.180 32.440 14.380 ;
      RECT 4.055 13.760 32.440 13.960 ;
      RECT 0.200 13.340 24.865 13.540 ;
      RECT 0.200 12.920 25.705 13.120 ;
      RECT 8.300 10.980 8.500 11.700 ;
      RECT 8.780 10.980 8.980 11.700 ;
      RECT 11.180 10.980 11.380 11.700 ;
      RECT 10.700 10.980 10.900 11.700 ;
      RECT 4.940 10.980 5.140 11.700 ;
      RECT 4.460 10.980 4.660 11.700 ;
      RECT 21.260 10.980 21.460 11.700 ;
      RECT 25.100 10.980 25.300 11.700 ;
      RECT 24.620 10.980 24.820 11.700 ;
      RECT 27.500 10.980 27.700 11.700 ;
      RECT 27.020 10.980 27.220 11.700 ;
      RECT 20.780 10.980 20.980 11.700 ;
      RECT 3.045 5.760 14.500 5.960 ;
      RECT 19.365 5.760 30.820 5.960 ;
      RECT 0.915 4.320 12.370 4.520 ;
      RECT 17.235 4.320 28.690 4.520 ;
      RECT 8.735 3.030 9.730 3.730 ;
      RECT 25.055 3.030 26.050 3.730 ;
      RECT 25.955 1.700 29.735 1.900 ;
      RECT 18.320 1.700 24.565 1.900 ;
      RECT 9.635 1.700 13.415 1.900 ;
      RECT 2.000 1.700 8.245 1.900 ;
    LAYER Metal3 ;
      RECT 13.100 15.390 13.300 16.110 ;
      RECT 11.660 14.975 11.860 16.105 ;
      RECT 11.180 11.195 11.380 15.685 ;
      RECT 12.140 14.555 12.340 15.685 ;
      RECT 20.780 11.195 20.980 15.685 ;
      RECT 13.580 14.550 13.780 15.270 ;
      RECT 21.260 11.195 21.460 15.265 ;
      RECT 10.700 11.195 10.900 15.265 ;
      RECT 27.020 11.195 27.220 14.425 ;
      RECT 4.940 11.195 5.140 14.425 ;
      RECT 27.500 11.195 27.700 14.005 ;
      RECT 4.460 11.195 4.660 14.005 ;
      RECT 24.620 11.195 24.820 13.585 ;
      RECT 8.780 11.195 8.980 13.585 ;
      RECT 25.100 11.195 25.300 13.165 ;
      RECT 8.300 11.195 8.500 13.165 ;
  END
END cml_div2_pseudo

END LIBRARY
