VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_buf_2 0 0 ;
  SIZE 3.5 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.645 0.95 1.05 1.27 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.085 1.35 2.355 4.43 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.85 3.5 6.07 ;
        RECT 1.255 3.15 1.415 4.85 ;
        RECT 2.915 3.15 3.075 4.85 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.61 3.5 0.61 ;
        RECT 1.255 0.61 1.415 2.29 ;
        RECT 2.915 0.61 3.075 2.29 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.425 1.45 0.585 4.43 ;
      RECT 0.585 2.47 1.88 2.73 ;
  END
END ed_hv_buf_2

END LIBRARY
