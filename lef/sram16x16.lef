VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram16x16
  CLASS BLOCK ;
  FOREIGN sram16x16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 106.990 BY 53.530 ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.620 0.000 7.820 0.780 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.660 0.000 9.860 0.780 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.110 0.000 7.310 0.780 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.150 0.000 9.350 0.780 ;
    END
  END A3
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.760 0.000 38.960 0.780 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 43.380 0.000 43.580 0.780 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.360 0.000 46.560 0.780 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 50.980 0.000 51.180 0.780 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 53.960 0.000 54.160 0.780 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 58.580 0.000 58.780 0.780 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 61.560 0.000 61.760 0.780 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 66.180 0.000 66.380 0.780 ;
    END
  END D7
  PIN D8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 70.420 0.000 70.620 0.780 ;
    END
  END D8
  PIN D9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 75.040 0.000 75.240 0.780 ;
    END
  END D9
  PIN D10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 78.020 0.000 78.220 0.780 ;
    END
  END D10
  PIN D11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 82.640 0.000 82.840 0.780 ;
    END
  END D11
  PIN D12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 85.620 0.000 85.820 0.780 ;
    END
  END D12
  PIN D13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.240 0.000 90.440 0.780 ;
    END
  END D13
  PIN D14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 93.220 0.000 93.420 0.780 ;
    END
  END D14
  PIN D15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 97.840 0.000 98.040 0.780 ;
    END
  END D15
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.250 0.000 36.450 0.780 ;
    END
  END WE
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.740 0.000 35.940 0.780 ;
    END
  END PRE_B
  PIN WLEN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.760 0.000 36.960 0.780 ;
    END
  END WLEN
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.350 0.000 38.550 0.780 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 43.790 0.000 43.990 0.780 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.950 0.000 46.150 0.780 ;
    END
  END Q2
  PIN Q3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.390 0.000 51.590 0.780 ;
    END
  END Q3
  PIN Q4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 53.550 0.000 53.750 0.780 ;
    END
  END Q4
  PIN Q5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 58.990 0.000 59.190 0.780 ;
    END
  END Q5
  PIN Q6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 61.150 0.000 61.350 0.780 ;
    END
  END Q6
  PIN Q7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 66.590 0.000 66.790 0.780 ;
    END
  END Q7
  PIN Q8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 70.010 0.000 70.210 0.780 ;
    END
  END Q8
  PIN Q9
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 75.450 0.000 75.650 0.780 ;
    END
  END Q9
  PIN Q10
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 77.610 0.000 77.810 0.780 ;
    END
  END Q10
  PIN Q11
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 83.050 0.000 83.250 0.780 ;
    END
  END Q11
  PIN Q12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 85.210 0.000 85.410 0.780 ;
    END
  END Q12
  PIN Q13
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.650 0.000 90.850 0.780 ;
    END
  END Q13
  PIN Q14
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 92.810 0.000 93.010 0.780 ;
    END
  END Q14
  PIN Q15
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 98.250 0.000 98.450 0.780 ;
    END
  END Q15
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE RING ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 106.750 0.540 ;
      LAYER Metal1 ;
        RECT 0.240 52.990 106.750 53.290 ;
      LAYER Metal1 ;
        RECT 0.240 0.540 0.540 52.990 ;
      LAYER Metal1 ;
        RECT 106.450 0.540 106.750 52.990 ;
    END
  END VDD
  PIN VDD_WL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 23.940 52.750 24.140 53.530 ;
    END
  END VDD_WL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE RING ;
    PORT
      LAYER Metal1 ;
        RECT 1.020 1.020 105.970 1.320 ;
      LAYER Metal1 ;
        RECT 1.020 52.210 105.970 52.510 ;
      LAYER Metal1 ;
        RECT 1.020 1.320 1.320 52.210 ;
      LAYER Metal1 ;
        RECT 105.670 1.320 105.970 52.210 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.320 1.320 105.670 52.210 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 106.990 53.530 ;
      LAYER Metal3 ;
        RECT 0.000 0.780 106.990 52.750 ;
  END
END sram16x16

END LIBRARY
