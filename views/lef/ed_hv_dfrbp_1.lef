VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_dfrbp_1 0 0 ;
  SIZE 16 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.54 1.44 0.75 4.02 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.34 1.88 2.855 2.17 ;
        RECT 2.34 2.17 2.55 3.58 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.01 1.88 8.355 1.92 ;
        RECT 8.01 1.92 8.22 3.58 ;
        RECT 8.22 1.92 11.32 2.18 ;
        RECT 11.135 1.88 11.295 1.92 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.25 1.44 13.76 1.7 ;
        RECT 12.25 1.7 12.46 3.76 ;
        RECT 12.25 3.76 13.76 4.02 ;
        RECT 13.55 1.7 13.76 3.76 ;
        RECT 13.76 2.36 14.29 2.62 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.21 1.44 15.42 4.02 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.85 16 6.07 ;
        RECT 0.2 4.24 15.8 4.85 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.61 16 0.61 ;
        RECT 0.2 0.61 15.8 1.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.15 1.44 0.36 4.02 ;
      RECT 1.81 1.44 2.02 4.02 ;
      RECT 2.02 2.36 2.135 2.62 ;
      RECT 2.665 1.44 3.82 1.7 ;
      RECT 2.665 3.76 3.82 4.02 ;
      RECT 3.61 1.7 3.82 3.76 ;
      RECT 4.44 1.88 4.65 3.1 ;
      RECT 4.465 3.32 5.04 3.58 ;
      RECT 4.83 2.36 5.04 3.32 ;
      RECT 5.155 1.44 5.43 1.7 ;
      RECT 5.155 3.76 6.93 4.02 ;
      RECT 5.22 1.7 5.43 3.76 ;
      RECT 6.1 1.44 8.635 1.7 ;
      RECT 6.1 1.7 6.31 3.58 ;
      RECT 6.93 1.88 7.14 4.02 ;
      RECT 7.62 1.7 7.83 3.76 ;
      RECT 7.62 3.76 8.61 4.02 ;
      RECT 8.4 2.36 8.61 3.1 ;
      RECT 8.4 3.32 8.61 3.76 ;
      RECT 8.61 2.84 11.295 3.1 ;
      RECT 8.61 3.32 10.295 3.58 ;
      RECT 9.305 3.76 12.045 4.02 ;
      RECT 10.135 1.44 11.71 1.7 ;
      RECT 11.025 3.32 11.71 3.58 ;
      RECT 11.5 1.7 11.71 3.32 ;
  END
END ed_hv_dfrbp_1

END LIBRARY
