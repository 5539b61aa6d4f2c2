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
        RECT 26.060 10.980 26.260 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.540 10.980 26.740 11.700 ;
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
      RECT 1.485 12.240 3.845 12.300 ;
      RECT 36.405 11.260 38.765 12.300 ;
      RECT 27.975 7.860 33.500 11.690 ;
      RECT 1.485 7.860 26.745 11.690 ;
      RECT 22.050 7.860 27.705 11.690 ;
      RECT 29.750 10.140 33.450 10.580 ;
      RECT 14.450 10.140 18.150 10.580 ;
      RECT 36.405 10.230 38.765 10.490 ;
      RECT 6.750 7.860 11.380 10.465 ;
      RECT 22.675 8.335 23.375 9.890 ;
      RECT 7.375 8.335 8.075 9.890 ;
      RECT 30.325 8.335 31.025 9.890 ;
      RECT 9.225 8.335 9.925 9.890 ;
      RECT 24.525 8.335 25.225 9.890 ;
      RECT 16.875 8.335 17.575 9.890 ;
      RECT 32.175 8.335 32.875 9.890 ;
      RECT 15.025 8.335 15.725 9.890 ;
      RECT 1.485 1.820 20.270 6.345 ;
      RECT 25.925 3.930 29.625 4.370 ;
      RECT 18.235 3.930 22.015 4.370 ;
      RECT 10.625 3.930 14.325 4.370 ;
      RECT 13.050 2.125 13.750 3.680 ;
      RECT 11.200 2.125 11.900 3.680 ;
      RECT 20.700 2.125 21.400 3.680 ;
      RECT 18.850 2.125 19.550 3.680 ;
      RECT 28.350 2.125 29.050 3.680 ;
      RECT 26.500 2.125 27.200 3.680 ;
      RECT 10.575 1.515 14.375 1.890 ;
      RECT 25.875 1.105 29.675 1.890 ;
      RECT 18.225 0.735 22.025 1.890 ;
      RECT 1.485 0.300 6.445 1.050 ;
    LAYER Metal2 ;
      RECT 26.540 11.700 26.740 12.200 ;
      RECT 26.060 11.700 26.260 12.200 ;
      RECT 27.500 11.700 27.700 12.200 ;
      RECT 27.980 11.700 28.180 12.200 ;
      RECT 0.620 11.700 0.820 12.200 ;
      RECT 1.100 11.700 1.300 12.200 ;
      RECT 6.800 4.050 18.150 9.890 ;
      RECT 22.100 4.050 33.450 9.890 ;
      RECT 18.275 2.125 21.975 6.340 ;
      RECT 10.625 2.125 18.525 4.250 ;
      RECT 21.725 2.125 29.625 4.250 ;
      RECT 0.620 1.150 28.125 10.980 ;
      RECT 1.100 1.560 27.875 10.980 ;
      RECT 10.680 10.260 37.935 10.980 ;
  END
END ecl_lat

END LIBRARY
