VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sitter_bias
  CLASS BLOCK ;
  FOREIGN sitter_bias ;
  ORIGIN 0.000 0.000 ;
  SIZE 125.300 BY 94.100 ;
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER met4 ;
        RECT 123.300 0.000 125.300 94.100 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 120.500 0.000 122.500 94.100 ;
    END
  END VSS
  PIN PWD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 61.860 57.750 125.300 58.050 ;
    END
  END PWD
  PIN ISRC0
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 84.520 16.150 125.300 16.450 ;
    END
  END ISRC0
  PIN ISRC1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 16.150 6.080 16.450 ;
    END
  END ISRC1
  PIN ISNK0
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 86.770 7.700 125.300 8.000 ;
    END
  END ISNK0
  PIN ISNK1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 7.700 3.830 8.000 ;
    END
  END ISNK1
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 125.300 94.100 ;
      LAYER met2 ;
        RECT 0.000 0.000 125.300 94.100 ;
      LAYER met3 ;
        RECT 0.000 0.000 125.300 94.100 ;
      LAYER met4 ;
        RECT 0.000 0.000 119.850 94.100 ;
      LAYER met5 ;
        RECT 0.000 0.000 111.850 53.100 ;
  END
END sitter_bias
END LIBRARY
