VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_fill
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_fill 0 0 ;
  SIZE 0.5 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.85 0.5 6.07 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.61 0.5 0.61 ;
    END
  END VSS
END ed_hv_fill

END LIBRARY
