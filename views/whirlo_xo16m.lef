VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO whirlo_xo16m
  CLASS BLOCK ;
  FOREIGN whirlo_xo16m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 223.860 BY 270.760 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 261.120 0.720 262.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.000 265.680 0.720 266.880 ;
    END
  END VSS
  PIN XIN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 267.020 0.720 267.820 ;
    END
  END XIN
  PIN XOUT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 156.850 0.720 158.050 ;
    END
  END XOUT
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 262.460 0.720 262.780 ;
    END
  END EN
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 61.350 0.720 61.670 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 60.890 0.720 61.210 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 60.430 0.720 60.750 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 59.970 0.720 60.290 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 59.510 0.720 59.830 ;
    END
  END TRIM4
  PIN CLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 55.410 0.720 55.730 ;
    END
  END CLK
  PIN VALID
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 145.510 0.720 145.830 ;
    END
  END VALID
  OBS
    LAYER li1 ;
      RECT 17.145 4.665 213.335 259.995 ;
    LAYER met1 ;
      RECT 0.000 1.000 220.250 268.760 ;
    LAYER met2 ;
      RECT 0.860 1.000 220.250 268.760 ;
    LAYER met3 ;
      RECT 13.275 4.625 223.000 260.120 ;
    LAYER met4 ;
      RECT 12.920 6.395 222.720 260.120 ;
  END
END whirlo_xo16m

END LIBRARY
