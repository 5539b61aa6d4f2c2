VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_lat_pseudo
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cml_lat_pseudo 0.000 0.000 ;
  SIZE 17.280 BY 12.600 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 8.300 10.980 8.500 11.700 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 8.780 10.980 8.980 11.700 ;
    END
  END CKB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.460 10.980 4.660 11.700 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.940 10.980 5.140 11.700 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.180 10.980 11.380 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.660 10.980 11.860 11.700 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 17.280 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 17.280 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 17.280 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.580 6.820 1.540 12.300 ;
      RECT 14.895 8.260 15.855 12.300 ;
      RECT 6.780 3.050 8.505 11.270 ;
      RECT 2.890 6.890 4.665 11.270 ;
      RECT 8.775 3.485 8.985 11.270 ;
      RECT 11.655 5.715 14.395 11.270 ;
      RECT 4.935 6.890 7.350 11.270 ;
      RECT 9.255 4.275 11.385 11.270 ;
      RECT 6.945 3.820 7.155 6.460 ;
      RECT 5.925 3.820 6.135 6.460 ;
      RECT 3.085 3.820 3.295 6.460 ;
      RECT 4.105 3.820 4.315 6.460 ;
      RECT 2.040 1.655 7.640 6.460 ;
      RECT 11.320 3.820 11.530 6.460 ;
      RECT 10.300 3.820 10.510 6.460 ;
      RECT 13.650 3.820 13.860 6.460 ;
      RECT 12.630 3.820 12.840 6.460 ;
      RECT 9.815 1.655 14.395 6.460 ;
      RECT 14.895 5.730 15.855 5.990 ;
      RECT 0.580 4.290 1.540 4.550 ;
      RECT 9.480 2.985 11.100 3.275 ;
      RECT 6.490 0.300 8.690 2.780 ;
      RECT 6.975 0.820 7.185 2.780 ;
      RECT 9.675 0.820 9.885 2.780 ;
      RECT 10.695 0.820 10.905 2.780 ;
      RECT 7.995 0.820 8.205 2.780 ;
      RECT 9.190 0.300 11.390 2.780 ;
    LAYER Metal2 ;
      RECT 3.045 5.760 15.520 5.960 ;
      RECT 0.915 4.320 13.900 4.520 ;
      RECT 8.735 3.030 9.730 3.730 ;
      RECT 2.000 1.700 8.245 1.900 ;
      RECT 9.635 1.700 14.435 1.900 ;
  END
END cml_lat_pseudo

END LIBRARY
