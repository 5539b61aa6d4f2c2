VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_vb
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN bias_vb 0.000 0.000 ;
  SIZE 11.520 BY 12.600 ;
  SYMMETRY X Y ;
  PIN IOUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 10.980 3.220 11.700 ;
    END
  END IOUT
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
      RECT 9.840 5.940 10.300 12.300 ;
      RECT 0.920 1.190 6.180 11.270 ;
      RECT 7.600 0.695 10.300 4.670 ;
      RECT 1.405 1.190 1.615 3.150 ;
      RECT 8.085 1.190 8.295 3.150 ;
      RECT 2.425 1.190 2.635 3.150 ;
      RECT 3.445 1.190 3.655 3.150 ;
      RECT 4.465 1.190 4.675 3.150 ;
      RECT 5.485 1.190 5.695 3.150 ;
      RECT 6.505 1.190 6.715 3.150 ;
      RECT 0.360 0.300 0.570 2.315 ;
      RECT 7.040 0.300 7.250 2.315 ;
      RECT 7.890 0.735 8.490 0.945 ;
      RECT 1.295 0.735 6.315 0.945 ;
    LAYER Metal2 ;
      RECT 7.000 2.025 8.290 2.315 ;
      RECT 0.320 2.070 6.755 2.270 ;
  END
END bias_vb

END LIBRARY
