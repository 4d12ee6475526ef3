VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_xor3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_xor3_1 0 0 ;
  SIZE 13 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.605 1.36 0.92 1.65 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.105 3.58 1.705 3.87 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.08 1.36 12.395 1.65 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.79 0.97 4.95 1.41 ;
        RECT 4.79 1.41 9.53 1.62 ;
        RECT 9.53 0.97 9.69 1.62 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.85 13 6.07 ;
        RECT 1.08 4.05 1.24 4.85 ;
        RECT 2.56 4.05 2.72 4.85 ;
        RECT 7.16 4.05 7.32 4.85 ;
        RECT 11.76 4.05 11.92 4.85 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.61 13 0.61 ;
        RECT 1.08 0.61 1.24 1.23 ;
        RECT 2.56 0.61 2.72 1.23 ;
        RECT 7.16 0.61 7.32 1.23 ;
        RECT 11.76 0.61 11.92 1.23 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.25 0.97 0.41 4.24 ;
      RECT 0.41 2.53 5.415 2.69 ;
      RECT 0.615 1.83 10.155 1.99 ;
      RECT 1.445 3.23 10.855 3.39 ;
      RECT 2 2.18 8.625 2.34 ;
      RECT 2.05 0.97 2.21 1.62 ;
      RECT 2.05 3.61 2.21 4.24 ;
      RECT 4.325 2.88 12.59 3.04 ;
      RECT 4.79 3.64 9.53 3.8 ;
      RECT 4.79 3.8 4.95 4.24 ;
      RECT 6.555 2.53 12.385 2.69 ;
      RECT 9.53 3.64 9.69 4.24 ;
      RECT 12.59 0.97 12.75 4.24 ;
  END
END ed_hv_xor3_1

END LIBRARY
