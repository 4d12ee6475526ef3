VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_mux2_1 0 0 ;
  SIZE 6 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 1.895 1.33 4.02 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.61 1.895 3.82 3.565 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.54 1.895 0.75 4.02 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.16 1.44 5.37 4.02 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.85 6 6.07 ;
        RECT 0.2 4.24 5.8 4.85 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.61 6 0.61 ;
        RECT 0.2 0.61 5.8 1.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.15 1.455 2.16 1.715 ;
      RECT 0.15 1.715 0.36 4.005 ;
      RECT 0.175 1.44 2.055 1.455 ;
      RECT 0.175 4.005 0.335 4.02 ;
      RECT 1.95 1.715 2.16 3.08 ;
      RECT 1.95 3.08 2.965 3.34 ;
      RECT 2.665 1.44 4.545 1.455 ;
      RECT 2.665 1.455 4.65 1.715 ;
      RECT 2.665 3.745 4.44 4.02 ;
      RECT 4.44 1.715 4.545 4.02 ;
      RECT 4.545 1.715 4.65 4.005 ;
  END
END ed_hv_mux2_1

END LIBRARY
