VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO whirlo_xo16m
  CLASS BLOCK ;
  FOREIGN whirlo_xo16m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 199.835 BY 301.310 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 156.440 0.720 157.640 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.000 297.170 0.720 298.370 ;
    END
  END VSS
  PIN XIN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 159.580 0.720 161.120 ;
    END
  END XIN
  PIN XOUT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 158.240 0.720 159.440 ;
    END
  END XOUT
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 157.780 0.720 158.100 ;
    END
  END EN
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 52.780 0.720 53.100 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 53.240 0.720 53.560 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 53.700 0.720 54.020 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 54.160 0.720 54.480 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 54.620 0.720 54.940 ;
    END
  END TRIM4
  PIN CLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 296.710 0.720 297.030 ;
    END
  END CLK
  PIN VALID
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 155.980 0.720 156.300 ;
    END
  END VALID
  OBS
    LAYER li1 ;
      RECT 11.900 8.925 195.435 295.585 ;
    LAYER met1 ;
      RECT 0.000 1.000 197.055 299.310 ;
    LAYER met2 ;
      RECT 0.860 1.000 197.080 299.310 ;
    LAYER met3 ;
      RECT 11.580 3.520 198.975 295.710 ;
    LAYER met4 ;
      RECT 11.860 3.800 198.695 295.710 ;
  END
END whirlo_xo16m

END LIBRARY
