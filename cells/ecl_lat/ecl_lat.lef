VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_lat
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ecl_lat 0.000 0.000 ;
  SIZE 40.320 BY 12.600 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 10.980 0.820 11.700 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 10.980 1.300 11.700 ;
    END
  END CKB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.500 10.980 27.700 11.700 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.980 10.980 28.180 11.700 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.820 10.980 20.020 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.300 10.980 20.500 11.700 ;
    END
  END QB
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 40.320 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 40.320 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 40.320 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.485 12.240 4.045 12.300 ;
      RECT 36.605 11.260 39.165 12.300 ;
      RECT 1.485 7.860 26.000 11.690 ;
      RECT 27.975 7.860 33.700 11.690 ;
      RECT 22.250 7.860 27.705 11.690 ;
      RECT 7.000 10.140 10.700 10.580 ;
      RECT 29.950 10.140 33.650 10.580 ;
      RECT 36.605 10.230 39.165 10.490 ;
      RECT 15.225 8.335 15.925 9.890 ;
      RECT 24.725 8.335 25.425 9.890 ;
      RECT 17.075 8.335 17.775 9.890 ;
      RECT 22.875 8.335 23.575 9.890 ;
      RECT 7.575 8.335 8.275 9.890 ;
      RECT 9.425 8.335 10.125 9.890 ;
      RECT 32.375 8.335 33.075 9.890 ;
      RECT 30.525 8.335 31.225 9.890 ;
      RECT 14.600 7.860 20.270 8.100 ;
      RECT 1.485 1.820 20.470 6.345 ;
      RECT 26.125 3.930 29.825 4.370 ;
      RECT 18.435 3.930 22.215 4.370 ;
      RECT 10.825 3.930 14.525 4.370 ;
      RECT 19.050 2.125 19.750 3.680 ;
      RECT 20.900 2.125 21.600 3.680 ;
      RECT 11.400 2.125 12.100 3.680 ;
      RECT 13.250 2.125 13.950 3.680 ;
      RECT 28.550 2.125 29.250 3.680 ;
      RECT 26.700 2.125 27.400 3.680 ;
      RECT 10.775 1.515 14.575 1.890 ;
      RECT 26.075 1.105 29.875 1.890 ;
      RECT 18.425 0.735 22.225 1.890 ;
      RECT 1.485 0.300 5.445 1.050 ;
    LAYER Metal2 ;
      RECT 20.300 11.700 20.500 12.200 ;
      RECT 19.820 11.700 20.020 12.200 ;
      RECT 27.500 11.700 27.700 12.200 ;
      RECT 27.980 11.700 28.180 12.200 ;
      RECT 0.620 11.700 0.820 12.200 ;
      RECT 1.100 11.700 1.300 12.200 ;
      RECT 7.000 4.050 18.350 9.890 ;
      RECT 22.300 4.050 33.650 9.890 ;
      RECT 18.475 2.125 22.175 6.340 ;
      RECT 10.825 2.125 18.725 4.250 ;
      RECT 21.925 2.125 29.825 4.250 ;
      RECT 0.620 1.150 28.325 10.980 ;
      RECT 1.100 1.560 28.075 10.980 ;
      RECT 8.500 7.880 38.235 10.980 ;
  END
END ecl_lat

END LIBRARY
