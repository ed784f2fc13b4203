VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO whirlo_xo16m
  CLASS BLOCK ;
  FOREIGN whirlo_xo16m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 241.145 BY 283.080 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 274.840 0.720 276.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.000 278.940 0.720 280.140 ;
    END
  END VSS
  PIN XIN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 280.280 0.720 281.080 ;
    END
  END XIN
  PIN XOUT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 159.515 0.720 160.315 ;
    END
  END XOUT
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 276.640 0.720 276.960 ;
    END
  END EN
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 154.475 0.720 154.795 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 154.015 0.720 154.335 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 153.555 0.720 153.875 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 153.095 0.720 153.415 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 152.635 0.720 152.955 ;
    END
  END TRIM4
  PIN CLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 78.435 0.720 78.755 ;
    END
  END CLK
  PIN VALID
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 276.180 0.720 276.500 ;
    END
  END VALID
  OBS
    LAYER li1 ;
      RECT 12.915 3.450 232.265 260.905 ;
    LAYER met1 ;
      RECT 0.000 1.000 235.245 281.080 ;
    LAYER met2 ;
      RECT 0.860 1.000 240.085 281.080 ;
    LAYER met3 ;
      RECT 10.100 3.310 240.145 273.840 ;
    LAYER met4 ;
      RECT 10.120 3.590 240.145 273.820 ;
  END
END whirlo_xo16m

END LIBRARY
