VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO whirlo_xo16m
  CLASS BLOCK ;
  FOREIGN whirlo_xo16m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 202.765 BY 305.910 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 160.120 0.720 161.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.000 301.770 0.720 302.970 ;
    END
  END VSS
  PIN XIN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 165.100 0.720 166.640 ;
    END
  END XIN
  PIN XOUT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 166.780 0.720 167.980 ;
    END
  END XOUT
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 161.460 0.720 161.780 ;
    END
  END EN
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 57.800 0.720 58.120 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 57.340 0.720 57.660 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 56.880 0.720 57.200 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 56.420 0.720 56.740 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 55.960 0.720 56.280 ;
    END
  END TRIM4
  PIN CLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 301.310 0.720 301.630 ;
    END
  END CLK
  PIN VALID
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 168.120 0.720 168.440 ;
    END
  END VALID
  OBS
    LAYER li1 ;
      RECT 11.900 8.925 198.365 300.185 ;
    LAYER met1 ;
      RECT 0.000 1.000 199.985 303.910 ;
    LAYER met2 ;
      RECT 0.860 1.000 200.010 303.910 ;
    LAYER met3 ;
      RECT 11.580 3.520 201.905 300.310 ;
    LAYER met4 ;
      RECT 11.860 3.800 201.625 300.310 ;
  END
END whirlo_xo16m

END LIBRARY
