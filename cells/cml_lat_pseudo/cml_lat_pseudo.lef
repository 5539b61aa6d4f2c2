VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_lat_pseudo
  CLASS BLOCK ;
  ORIGIN -0.000 -0.000 ;
  FOREIGN cml_lat_pseudo 0.000 0.000 ;
  SIZE 14.400 BY 12.600 ;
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
        RECT 8.780 10.980 8.980 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.260 10.980 9.460 11.700 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 14.400 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 14.400 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 14.400 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.580 7.290 1.540 12.300 ;
      RECT 11.955 7.790 12.915 12.300 ;
      RECT 6.855 3.485 7.065 11.270 ;
      RECT 4.860 3.050 6.585 11.270 ;
      RECT 9.255 5.245 11.455 11.270 ;
      RECT 7.335 4.745 8.985 11.270 ;
      RECT 3.975 6.890 5.310 11.270 ;
      RECT 2.890 6.890 3.705 11.270 ;
      RECT 10.200 3.820 10.410 6.460 ;
      RECT 8.380 3.820 8.590 6.460 ;
      RECT 7.895 1.655 11.455 6.460 ;
      RECT 4.905 3.820 5.115 6.460 ;
      RECT 2.040 1.655 5.600 6.460 ;
      RECT 3.085 3.820 3.295 6.460 ;
      RECT 11.955 5.260 12.915 5.520 ;
      RECT 0.580 4.760 1.540 5.020 ;
      RECT 7.560 2.985 9.180 3.275 ;
      RECT 5.055 0.820 5.265 2.780 ;
      RECT 7.270 0.300 9.470 2.780 ;
      RECT 7.755 0.820 7.965 2.780 ;
      RECT 8.775 0.820 8.985 2.780 ;
      RECT 4.570 0.300 6.770 2.780 ;
      RECT 6.075 0.820 6.285 2.780 ;
    LAYER Metal2 ;
      RECT 3.045 5.290 12.580 5.490 ;
      RECT 0.915 4.790 10.450 4.990 ;
      RECT 6.815 3.030 7.810 3.730 ;
      RECT 2.000 1.700 6.325 1.900 ;
      RECT 7.715 1.700 11.495 1.900 ;
  END
END cml_lat_pseudo

END LIBRARY
