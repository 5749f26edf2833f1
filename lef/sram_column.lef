VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram_column
  CLASS BLOCK ;
  FOREIGN sram_column 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.800 BY 19.800 ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.320 19.570 0.520 19.800 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.280 19.570 3.480 19.800 ;
    END
  END BLB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.390 0.000 1.590 8.340 ;
    END
  END D
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 11.150 3.800 11.350 ;
    END
  END WE
  PIN WLEN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 5.750 3.800 5.950 ;
    END
  END WLEN
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 13.640 3.800 13.840 ;
    END
  END PRE_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.980 0.000 1.180 1.620 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 3.800 5.100 ;
      LAYER Metal1 ;
        RECT 0.000 10.200 3.800 10.500 ;
      LAYER Metal1 ;
        RECT 0.000 15.600 3.800 15.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.300 3.800 0.600 ;
      LAYER Metal1 ;
        RECT 0.000 5.700 3.800 6.000 ;
      LAYER Metal1 ;
        RECT 0.000 11.100 3.800 11.400 ;
      LAYER Metal1 ;
        RECT 0.000 16.500 3.800 16.800 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 3.800 19.800 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 3.800 19.800 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 3.800 19.800 ;
  END
END sram_column

END LIBRARY
