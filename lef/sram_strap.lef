VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram_strap
  CLASS CORE ;
  FOREIGN sram_strap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.260 BY 1.445 ;
  SYMMETRY X Y ;
  SITE heavel_sram ;
  PIN WL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.570 1.260 0.790 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.740 0.000 0.940 1.445 ;
      LAYER Metal1 ;
        RECT 0.000 1.365 1.260 1.525 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.320 0.000 0.520 1.445 ;
      LAYER Metal1 ;
        RECT 0.000 -0.080 1.260 0.080 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.295 0.000 0.455 0.830 ;
      LAYER Metal1 ;
        RECT 0.805 0.000 0.965 0.830 ;
      LAYER Metal1 ;
        RECT 0.550 1.075 0.710 1.445 ;
      LAYER Metal1 ;
        RECT 0.295 0.060 0.525 0.350 ;
      LAYER Metal1 ;
        RECT 0.550 1.075 0.945 1.445 ;
  END
END sram_strap

END LIBRARY
