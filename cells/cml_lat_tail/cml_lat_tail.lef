VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_lat_tail
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cml_lat_tail 0.000 0.000 ;
  SIZE 15.360 BY 12.600 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 6.380 10.980 6.580 11.700 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 6.860 10.980 7.060 11.700 ;
    END
  END CKB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 10.980 3.700 11.700 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 10.980 4.180 11.700 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.260 10.980 9.460 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.740 10.980 9.940 11.700 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 15.360 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 15.360 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 15.360 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.580 10.230 1.540 12.300 ;
      RECT 12.975 11.670 13.935 12.300 ;
      RECT 2.890 9.800 3.705 11.270 ;
      RECT 3.975 9.800 5.310 11.270 ;
      RECT 6.855 6.395 7.065 11.270 ;
      RECT 7.335 7.185 9.465 11.270 ;
      RECT 4.860 5.960 6.585 11.270 ;
      RECT 9.735 8.625 12.475 11.270 ;
      RECT 10.710 6.730 10.920 9.370 ;
      RECT 4.905 6.730 5.115 9.370 ;
      RECT 9.400 6.730 9.610 9.370 ;
      RECT 8.380 6.730 8.590 9.370 ;
      RECT 7.895 4.565 12.475 9.370 ;
      RECT 11.730 6.730 11.940 9.370 ;
      RECT 2.040 4.565 5.600 9.370 ;
      RECT 3.085 6.730 3.295 9.370 ;
      RECT 12.975 8.640 13.935 8.900 ;
      RECT 0.580 7.200 1.540 7.460 ;
      RECT 7.560 5.895 9.180 6.185 ;
      RECT 4.570 1.190 9.470 5.690 ;
      RECT 8.775 3.730 8.985 5.690 ;
      RECT 7.755 3.730 7.965 5.690 ;
      RECT 6.075 3.730 6.285 5.690 ;
      RECT 5.055 3.730 5.265 5.690 ;
      RECT 5.420 1.190 5.630 3.150 ;
      RECT 8.480 1.190 8.690 3.150 ;
      RECT 7.460 1.190 7.670 3.150 ;
      RECT 6.440 1.190 6.650 3.150 ;
      RECT 9.525 0.300 9.735 2.315 ;
      RECT 4.375 0.300 4.585 2.315 ;
      RECT 5.225 0.735 8.885 0.945 ;
    LAYER Metal2 ;
      RECT 3.045 8.670 13.600 8.870 ;
      RECT 0.915 7.230 11.980 7.430 ;
      RECT 6.815 5.940 7.810 6.640 ;
      RECT 7.715 4.610 12.515 4.810 ;
      RECT 2.000 4.610 6.325 4.810 ;
      RECT 4.335 2.070 9.775 2.270 ;
  END
END cml_lat_tail

END LIBRARY
