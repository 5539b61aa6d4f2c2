VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_vb
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN bias_vb 0.000 0.000 ;
  SIZE 9.600 BY 12.600 ;
  SYMMETRY X Y ;
  PIN IOUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 10.980 2.740 11.700 ;
    END
  END IOUT
  PIN VB
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.740 9.600 0.940 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.300 9.600 12.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.300 9.600 0.300 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 8.310 5.940 8.770 12.300 ;
      RECT 0.920 1.190 5.160 11.270 ;
      RECT 6.070 0.695 8.770 4.670 ;
      RECT 6.555 1.190 6.765 3.150 ;
      RECT 1.405 1.190 1.615 3.150 ;
      RECT 2.425 1.190 2.635 3.150 ;
      RECT 3.445 1.190 3.655 3.150 ;
      RECT 4.465 1.190 4.675 3.150 ;
      RECT 5.510 0.300 5.720 2.315 ;
      RECT 6.360 0.735 6.960 0.945 ;
      RECT 1.210 0.735 4.870 0.945 ;
      RECT 0.360 0.300 0.570 2.315 ;
    LAYER Metal2 ;
      RECT 5.470 2.025 6.760 2.315 ;
      RECT 0.320 2.070 4.715 2.270 ;
  END
END bias_vb

END LIBRARY
