VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_div2_tail
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cml_div2_tail 0.000 0.000 ;
  SIZE 30.720 BY 20.160 ;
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
        RECT 21.260 10.980 21.460 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.780 10.980 20.980 11.700 ;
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
      RECT 16.785 11.670 17.745 12.300 ;
      RECT 29.180 10.230 30.140 12.300 ;
      RECT 7.335 7.185 9.465 11.270 ;
      RECT 23.655 6.395 23.865 11.270 ;
      RECT 9.735 8.625 12.475 11.270 ;
      RECT 4.860 5.960 6.585 11.270 ;
      RECT 6.855 6.395 7.065 11.270 ;
      RECT 27.015 9.800 27.830 11.270 ;
      RECT 25.410 9.800 26.745 11.270 ;
      RECT 21.255 7.185 23.385 11.270 ;
      RECT 18.245 8.625 20.985 11.270 ;
      RECT 24.135 5.960 25.860 11.270 ;
      RECT 2.890 9.800 3.705 11.270 ;
      RECT 3.975 9.800 5.310 11.270 ;
      RECT 9.400 6.730 9.610 9.370 ;
      RECT 4.905 6.730 5.115 9.370 ;
      RECT 8.380 6.730 8.590 9.370 ;
      RECT 10.710 6.730 10.920 9.370 ;
      RECT 11.730 6.730 11.940 9.370 ;
      RECT 3.085 6.730 3.295 9.370 ;
      RECT 21.110 6.730 21.320 9.370 ;
      RECT 22.130 6.730 22.340 9.370 ;
      RECT 19.800 6.730 20.010 9.370 ;
      RECT 25.605 6.730 25.815 9.370 ;
      RECT 18.245 4.565 22.825 9.370 ;
      RECT 18.780 6.730 18.990 9.370 ;
      RECT 7.895 4.565 12.475 9.370 ;
      RECT 2.040 4.565 5.600 9.370 ;
      RECT 27.425 6.730 27.635 9.370 ;
      RECT 25.120 4.565 28.680 9.370 ;
      RECT 12.975 8.640 13.935 8.900 ;
      RECT 16.785 8.640 17.745 8.900 ;
      RECT 0.580 7.200 1.540 7.460 ;
      RECT 29.180 7.200 30.140 7.460 ;
      RECT 21.540 5.895 23.160 6.185 ;
      RECT 7.560 5.895 9.180 6.185 ;
      RECT 21.250 1.190 26.150 5.690 ;
      RECT 22.755 3.730 22.965 5.690 ;
      RECT 21.735 3.730 21.945 5.690 ;
      RECT 7.755 3.730 7.965 5.690 ;
      RECT 5.055 3.730 5.265 5.690 ;
      RECT 6.075 3.730 6.285 5.690 ;
      RECT 4.570 1.190 9.470 5.690 ;
      RECT 8.775 3.730 8.985 5.690 ;
      RECT 25.455 3.730 25.665 5.690 ;
      RECT 24.435 3.730 24.645 5.690 ;
      RECT 22.030 1.190 22.240 3.150 ;
      RECT 25.090 1.190 25.300 3.150 ;
      RECT 24.070 1.190 24.280 3.150 ;
      RECT 23.050 1.190 23.260 3.150 ;
      RECT 8.480 1.190 8.690 3.150 ;
      RECT 7.460 1.190 7.670 3.150 ;
      RECT 6.440 1.190 6.650 3.150 ;
      RECT 5.420 1.190 5.630 3.150 ;
      RECT 26.135 0.300 26.345 2.315 ;
      RECT 20.985 0.300 21.195 2.315 ;
      RECT 9.525 0.300 9.735 2.315 ;
      RECT 21.835 0.735 25.495 0.945 ;
      RECT 5.225 0.735 8.885 0.945 ;
      RECT 4.375 0.300 4.585 2.315 ;
    LAYER Metal2 ;
      RECT 9.695 19.640 26.785 19.840 ;
      RECT 9.215 18.800 27.985 19.000 ;
      RECT 10.175 18.380 11.905 18.580 ;
      RECT 11.615 17.540 21.505 17.740 ;
      RECT 3.455 17.540 10.945 17.740 ;
      RECT 12.095 16.700 21.025 16.900 ;
      RECT 3.935 16.700 10.465 16.900 ;
      RECT 10.655 15.860 12.385 16.060 ;
      RECT 10.175 15.440 11.905 15.640 ;
      RECT 11.615 14.600 24.385 14.800 ;
      RECT 0.200 14.600 10.945 14.800 ;
      RECT 12.095 13.760 24.385 13.960 ;
      RECT 0.200 13.760 10.465 13.960 ;
      RECT 10.655 12.920 12.385 13.120 ;
      RECT 6.860 10.980 7.060 11.700 ;
      RECT 27.020 10.980 27.220 11.700 ;
      RECT 6.380 10.980 6.580 11.700 ;
      RECT 26.540 10.980 26.740 11.700 ;
      RECT 9.740 10.980 9.940 11.700 ;
      RECT 24.140 10.980 24.340 11.700 ;
      RECT 9.260 10.980 9.460 11.700 ;
      RECT 3.980 10.980 4.180 11.700 ;
      RECT 3.500 10.980 3.700 11.700 ;
      RECT 23.660 10.980 23.860 11.700 ;
      RECT 17.120 8.670 27.675 8.870 ;
      RECT 3.045 8.670 13.600 8.870 ;
      RECT 18.740 7.230 29.805 7.430 ;
      RECT 0.915 7.230 11.980 7.430 ;
      RECT 6.815 5.940 7.810 6.640 ;
      RECT 22.910 5.940 23.905 6.640 ;
      RECT 2.000 4.610 6.325 4.810 ;
      RECT 7.715 4.610 12.515 4.810 ;
      RECT 24.395 4.610 28.720 4.810 ;
      RECT 18.205 4.610 23.005 4.810 ;
      RECT 20.945 2.070 26.385 2.270 ;
      RECT 4.335 2.070 9.775 2.270 ;
    LAYER Metal3 ;
      RECT 9.740 11.195 9.940 19.885 ;
      RECT 26.540 11.195 26.740 19.885 ;
      RECT 9.260 11.195 9.460 19.045 ;
      RECT 27.020 11.195 27.220 19.045 ;
      RECT 10.220 16.655 10.420 18.625 ;
      RECT 11.660 17.495 11.860 18.625 ;
      RECT 3.500 11.195 3.700 17.785 ;
      RECT 21.260 11.195 21.460 17.785 ;
      RECT 10.700 15.815 10.900 17.785 ;
      RECT 3.980 11.195 4.180 16.945 ;
      RECT 12.140 15.815 12.340 16.945 ;
      RECT 20.780 11.195 20.980 16.945 ;
      RECT 11.660 14.555 11.860 15.685 ;
      RECT 10.220 13.715 10.420 15.685 ;
      RECT 6.380 11.195 6.580 14.845 ;
      RECT 10.700 12.875 10.900 14.845 ;
      RECT 24.140 11.195 24.340 14.845 ;
      RECT 23.660 11.195 23.860 14.005 ;
      RECT 12.140 12.875 12.340 14.005 ;
      RECT 6.860 11.195 7.060 14.005 ;
  END
END cml_div2_tail

END LIBRARY
