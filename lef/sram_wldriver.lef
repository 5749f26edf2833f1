VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram_wldriver
  CLASS BLOCK ;
  FOREIGN sram_wldriver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.610 BY 5.780 ;
  PIN PA0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.160 0.000 13.360 5.780 ;
    END
  END PA0
  PIN PA1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.100 0.000 10.300 5.780 ;
    END
  END PA1
  PIN PA2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.040 0.000 7.240 5.780 ;
    END
  END PA2
  PIN PA3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.980 0.000 4.180 5.780 ;
    END
  END PA3
  PIN PB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 5.490 12.385 5.690 ;
    END
  END PB
  PIN WLEN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.410 0.000 0.610 5.780 ;
    END
  END WLEN
  PIN WL0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.380 0.570 25.610 0.790 ;
    END
  END WL0
  PIN WL1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.380 2.100 25.610 2.320 ;
    END
  END WL1
  PIN WL2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.380 3.460 25.610 3.680 ;
    END
  END WL2
  PIN WL3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.380 4.990 25.610 5.210 ;
    END
  END WL3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 13.770 5.100 ;
    END
  END VDD
  PIN VDD_WL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 16.320 4.800 24.480 5.100 ;
      LAYER Metal3 ;
        RECT 17.240 0.000 17.440 5.780 ;
    END
  END VDD_WL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.300 24.480 0.600 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 25.610 5.780 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 25.610 5.780 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 25.610 5.780 ;
  END
END sram_wldriver

END LIBRARY
