VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_ecl
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN bias_ecl 0.000 0.000 ;
  SIZE 11.520 BY 12.600 ;
  SYMMETRY X Y ;
  PIN VB
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 11.520 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 11.520 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 11.520 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 9.770 6.980 10.230 12.300 ;
      RECT 3.145 0.735 5.640 4.370 ;
      RECT 3.720 2.125 4.420 3.680 ;
      RECT 8.450 2.560 8.910 3.260 ;
      RECT 3.095 0.735 5.045 1.890 ;
      RECT 9.770 0.735 10.230 1.710 ;
      RECT 8.450 0.300 8.910 1.210 ;
    LAYER Metal2 ;
      RECT 3.145 2.125 8.780 3.680 ;
  END
END bias_ecl

END LIBRARY
