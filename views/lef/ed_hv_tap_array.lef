VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_tap_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_tap_array 0 0 ;
  SIZE 5 BY 16.38 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.85 5 6.07 ;
        RECT 0.92 4.5 1.08 4.85 ;
        RECT 1.42 6.07 1.58 6.42 ;
        RECT 2.92 6.07 3.08 6.42 ;
        RECT 3.42 4.5 3.58 4.85 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 15.77 5 16.99 ;
        RECT 0.92 15.42 1.08 15.77 ;
        RECT 3.42 15.42 3.58 15.77 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.61 5 0.61 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 10.31 5 11.53 ;
    END
  END VSS
END ed_hv_tap_array

END LIBRARY
