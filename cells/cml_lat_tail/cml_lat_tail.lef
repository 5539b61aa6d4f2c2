VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_lat_tail
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cml_lat_tail 0.000 0.000 ;
  SIZE 17.280 BY 12.600 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 9.260 10.980 9.460 11.700 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 9.740 10.980 9.940 11.700 ;
    END
  END CKB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.940 10.980 5.140 11.700 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.420 10.980 5.620 11.700 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.660 10.980 11.860 11.700 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.140 10.980 12.340 11.700 ;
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
      RECT 0.580 10.130 1.540 12.300 ;
      RECT 15.025 11.570 15.985 12.300 ;
      RECT 6.380 5.960 9.465 11.270 ;
      RECT 9.735 6.395 9.945 11.270 ;
      RECT 12.135 8.625 14.525 11.270 ;
      RECT 10.215 7.185 11.865 11.270 ;
      RECT 5.415 9.800 8.285 11.270 ;
      RECT 2.975 9.800 5.145 11.270 ;
      RECT 3.085 6.730 3.295 9.370 ;
      RECT 5.125 6.730 5.335 9.370 ;
      RECT 4.105 6.730 4.315 9.370 ;
      RECT 2.040 4.565 8.150 9.370 ;
      RECT 8.475 6.730 8.685 9.370 ;
      RECT 7.455 6.730 7.665 9.370 ;
      RECT 6.435 6.730 6.645 9.370 ;
      RECT 11.260 6.730 11.470 9.370 ;
      RECT 13.080 6.730 13.290 9.370 ;
      RECT 10.775 4.565 14.525 9.370 ;
      RECT 15.025 8.640 15.985 8.900 ;
      RECT 0.580 7.200 1.540 7.460 ;
      RECT 10.610 5.895 13.590 6.185 ;
      RECT 9.550 3.730 9.760 5.690 ;
      RECT 10.720 3.730 10.930 5.690 ;
      RECT 11.740 3.730 11.950 5.690 ;
      RECT 12.760 3.730 12.970 5.690 ;
      RECT 13.780 3.730 13.990 5.690 ;
      RECT 6.490 3.730 6.700 5.690 ;
      RECT 6.005 1.190 13.455 5.690 ;
      RECT 7.510 3.730 7.720 5.690 ;
      RECT 8.530 3.730 8.740 5.690 ;
      RECT 10.680 1.190 10.890 3.150 ;
      RECT 9.660 1.190 9.870 3.150 ;
      RECT 8.640 1.190 8.850 3.150 ;
      RECT 7.620 1.190 7.830 3.150 ;
      RECT 11.700 1.190 11.910 3.150 ;
      RECT 12.720 1.190 12.930 3.150 ;
      RECT 13.255 0.300 13.465 2.315 ;
      RECT 6.575 0.300 6.785 2.315 ;
      RECT 7.510 0.735 12.530 0.945 ;
    LAYER Metal2 ;
      RECT 3.045 8.670 15.650 8.870 ;
      RECT 0.915 7.230 13.330 7.430 ;
      RECT 9.695 5.940 10.860 6.640 ;
      RECT 10.680 4.610 14.565 4.810 ;
      RECT 2.000 4.610 9.800 4.810 ;
      RECT 6.535 2.070 13.505 2.270 ;
  END
END cml_lat_tail

END LIBRARY
