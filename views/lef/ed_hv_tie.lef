VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_tie 0 0 ;
  SIZE 1.5 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 2.42 0.855 2.71 ;
        RECT 0.255 2.71 0.415 4.43 ;
    END
  END L_HI
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.645 2.89 1.245 3.18 ;
        RECT 1.085 1.35 1.245 2.89 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.85 1.5 6.07 ;
        RECT 1.085 3.36 1.245 4.85 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.61 1.5 0.61 ;
        RECT 0.255 0.61 0.415 1.95 ;
    END
  END VSS
END ed_hv_tie

END LIBRARY
