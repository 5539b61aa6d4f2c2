VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_lat
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ecl_lat 0.000 0.000 ;
  SIZE 39.360 BY 12.600 ;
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
        RECT 27.020 10.980 27.220 11.700 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.500 10.980 27.700 11.700 ;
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
        RECT 0.000 0.740 39.360 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 39.360 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 39.360 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.485 12.240 3.645 12.300 ;
      RECT 36.205 11.260 38.365 12.300 ;
      RECT 1.485 7.860 25.600 11.690 ;
      RECT 27.495 7.860 33.300 11.690 ;
      RECT 21.850 7.860 27.225 11.690 ;
      RECT 29.550 10.140 33.250 10.580 ;
      RECT 6.600 10.140 10.300 10.580 ;
      RECT 36.205 10.230 38.365 10.490 ;
      RECT 24.325 8.335 25.025 9.890 ;
      RECT 14.825 8.335 15.525 9.890 ;
      RECT 22.475 8.335 23.175 9.890 ;
      RECT 9.025 8.335 9.725 9.890 ;
      RECT 7.175 8.335 7.875 9.890 ;
      RECT 31.975 8.335 32.675 9.890 ;
      RECT 16.675 8.335 17.375 9.890 ;
      RECT 30.125 8.335 30.825 9.890 ;
      RECT 14.200 7.860 20.270 8.100 ;
      RECT 1.485 1.820 20.070 6.345 ;
      RECT 18.035 3.930 21.815 4.370 ;
      RECT 25.725 3.930 29.425 4.370 ;
      RECT 10.425 3.930 14.125 4.370 ;
      RECT 11.000 2.125 11.700 3.680 ;
      RECT 20.500 2.125 21.200 3.680 ;
      RECT 18.650 2.125 19.350 3.680 ;
      RECT 28.150 2.125 28.850 3.680 ;
      RECT 12.850 2.125 13.550 3.680 ;
      RECT 26.300 2.125 27.000 3.680 ;
      RECT 10.375 1.515 14.175 1.890 ;
      RECT 18.025 0.735 21.825 1.890 ;
      RECT 25.675 1.105 29.475 1.890 ;
      RECT 1.485 0.300 6.245 1.050 ;
    LAYER Metal2 ;
      RECT 20.300 11.700 20.500 12.200 ;
      RECT 19.820 11.700 20.020 12.200 ;
      RECT 27.020 11.700 27.220 12.200 ;
      RECT 27.500 11.700 27.700 12.200 ;
      RECT 0.620 11.700 0.820 12.200 ;
      RECT 1.100 11.700 1.300 12.200 ;
      RECT 6.600 4.050 17.950 9.890 ;
      RECT 21.900 4.050 33.250 9.890 ;
      RECT 18.075 2.125 21.775 6.340 ;
      RECT 10.425 2.125 18.325 4.250 ;
      RECT 21.525 2.125 29.425 4.250 ;
      RECT 0.620 1.150 27.925 10.980 ;
      RECT 1.100 1.560 27.675 10.980 ;
      RECT 8.100 7.880 37.635 10.980 ;
  END
END ecl_lat

END LIBRARY
