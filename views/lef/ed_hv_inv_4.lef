VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_inv_4 0 0 ;
  SIZE 4 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.52 2.465 2.84 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.09 1.35 1.355 2.18 ;
        RECT 1.09 2.18 2.645 2.34 ;
        RECT 1.09 2.34 1.355 4.43 ;
        RECT 2.645 1.35 2.91 4.43 ;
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
        RECT 1.92 3.15 2.08 4.85 ;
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
        RECT 1.92 0.61 2.08 1.95 ;
        RECT 3.58 0.61 3.74 2.29 ;
    END
  END VSS
END ed_hv_inv_4

END LIBRARY
