VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_tap 0 0 ;
  SIZE 1 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.85 1 6.07 ;
        RECT 0.42 4.5 0.58 4.85 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.61 1 0.61 ;
    END
  END VSS
END ed_hv_tap

END LIBRARY
