VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_nor2_1 0 0 ;
  SIZE 4 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.26 1.175 3.4 1.495 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 2.63 1.74 2.95 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.09 1.85 1.355 2.29 ;
        RECT 1.09 2.29 2.645 2.45 ;
        RECT 1.92 2.45 2.08 4.43 ;
        RECT 2.645 1.85 2.91 2.45 ;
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
        RECT 0.26 0.61 0.42 2.11 ;
        RECT 1.92 0.61 2.08 2.11 ;
        RECT 3.58 0.61 3.74 2.11 ;
    END
  END VSS
END ed_hv_nor2_1

END LIBRARY
