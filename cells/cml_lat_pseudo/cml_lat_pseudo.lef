VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_lat_pseudo
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cml_lat_pseudo 0.000 0.000 ;
  SIZE 18.240 BY 12.600 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 10.220 10.980 10.420 11.700 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 10.700 10.980 10.900 11.700 ;
    END
  END CKB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.420 10.980 5.620 11.700 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.900 10.980 6.100 11.700 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.620 10.980 12.820 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.100 10.980 13.300 11.700 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 18.240 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 18.240 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 18.240 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.580 8.580 1.540 12.300 ;
      RECT 15.795 11.040 16.755 12.300 ;
      RECT 13.095 8.575 15.295 11.270 ;
      RECT 9.380 4.900 10.425 11.270 ;
      RECT 2.890 9.740 5.625 11.270 ;
      RECT 5.895 9.740 9.390 11.270 ;
      RECT 10.695 5.335 10.905 11.270 ;
      RECT 11.175 6.115 12.825 11.270 ;
      RECT 2.040 2.505 9.680 9.320 ;
      RECT 3.085 5.660 3.295 9.320 ;
      RECT 7.965 5.660 8.175 9.320 ;
      RECT 5.125 5.660 5.335 9.320 ;
      RECT 4.105 5.660 4.315 9.320 ;
      RECT 8.985 5.660 9.195 9.320 ;
      RECT 6.945 5.660 7.155 9.320 ;
      RECT 14.040 5.660 14.250 9.320 ;
      RECT 12.220 5.660 12.430 9.320 ;
      RECT 11.735 2.505 15.295 9.320 ;
      RECT 15.795 8.590 16.755 8.850 ;
      RECT 0.580 6.130 1.540 6.390 ;
      RECT 11.570 4.835 12.510 5.125 ;
      RECT 12.700 0.820 12.910 4.480 ;
      RECT 11.195 0.300 12.375 4.480 ;
      RECT 9.490 0.820 9.700 4.480 ;
      RECT 11.680 0.820 11.890 4.480 ;
      RECT 10.510 0.820 10.720 4.480 ;
      RECT 9.005 0.300 10.185 4.480 ;
    LAYER Metal2 ;
      RECT 3.045 8.620 16.420 8.820 ;
      RECT 0.915 6.160 14.290 6.360 ;
      RECT 10.655 4.880 11.820 5.580 ;
      RECT 2.000 2.550 10.760 2.750 ;
      RECT 11.640 2.550 15.335 2.750 ;
  END
END cml_lat_pseudo

END LIBRARY
