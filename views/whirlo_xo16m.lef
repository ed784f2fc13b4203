VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO whirlo_xo16m
  CLASS BLOCK ;
  FOREIGN whirlo_xo16m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 235.215 BY 329.340 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 161.770 0.720 162.970 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.000 170.470 0.720 171.670 ;
    END
  END VSS
  PIN XIN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 171.810 0.720 172.610 ;
    END
  END XIN
  PIN XOUT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 172.750 0.720 173.550 ;
    END
  END XOUT
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 163.570 0.720 163.890 ;
    END
  END EN
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 167.710 0.720 168.030 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 167.250 0.720 167.570 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 166.790 0.720 167.110 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 166.330 0.720 166.650 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 165.870 0.720 166.190 ;
    END
  END TRIM4
  PIN CLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 76.575 0.720 76.895 ;
    END
  END CLK
  PIN VALID
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 163.110 0.720 163.430 ;
    END
  END VALID
  OBS
    LAYER li1 ;
      RECT 11.355 2.125 233.060 209.340 ;
    LAYER met1 ;
      RECT 0.000 2.125 234.190 306.350 ;
    LAYER met2 ;
      RECT 0.860 2.125 234.215 328.340 ;
    LAYER met3 ;
      RECT 8.915 2.020 216.590 328.340 ;
    LAYER met4 ;
      RECT 8.760 2.300 216.310 328.340 ;
  END
END whirlo_xo16m

END LIBRARY
