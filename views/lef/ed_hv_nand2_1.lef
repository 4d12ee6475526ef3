VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_nand2_1 0 0 ;
  SIZE 4 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 0.95 3.375 1.27 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 2.52 1.74 2.84 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.09 3.02 2.645 3.18 ;
        RECT 1.09 3.18 1.355 3.75 ;
        RECT 1.92 1.45 2.08 3.02 ;
        RECT 2.645 3.02 2.91 3.75 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.85 4 6.07 ;
        RECT 0.26 3.15 0.42 4.85 ;
        RECT 1.92 3.36 2.08 4.85 ;
        RECT 3.58 3.15 3.74 4.85 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.61 4 0.61 ;
        RECT 0.26 0.61 0.42 2.29 ;
        RECT 3.58 0.61 3.74 2.29 ;
    END
  END VSS
END ed_hv_nand2_1

END LIBRARY
