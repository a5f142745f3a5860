# a made-up 20 um by 10 um macro, one pin on each edge and two supply trunks
VERSION 5.8 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO cell
  CLASS BLOCK ;
  FOREIGN cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 10.000 ;
  SYMMETRY X Y ;
  PIN out
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.000000 ;
    PORT
      LAYER Metal2 ;
        RECT MASK 1 12.500 2.000 11.500 0.000 ;
    END
  END out
  PIN in_n
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.135 3.000 4.425 ;
    END
  END in_n
  PIN clk
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 5.000 9.000 5.200 10.000 ;
    END
  END clk
  PIN in_p
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.000 3.000 6.290 ; # vin's mate
    END
  END in_p
  PIN flag
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.000 5.000 20.000 5.400 ;
    END
  END flag
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.200 20.000 1.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.000 20.000 8.600 ;
    END
  END vss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.000 20.000 9.800 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
        RECT 0.500 1.500 19.500 8.500 ;
      LAYER Metal2 ;
        RECT 0.500 2.500 19.500 8.500 ;
  END
END cell
END LIBRARY
