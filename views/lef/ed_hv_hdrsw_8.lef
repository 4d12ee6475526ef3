VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ed_hv_hdrsw_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ed_hv_hdrsw_8 0 0 ;
  SIZE 7.5 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ed_hv_site ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.6 2.53 6.9 4.4 ;
    END
  END EN
  PIN VIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 1.35 1.34 3.6 ;
        RECT 1.18 3.6 6.16 3.8 ;
        RECT 2.84 1.35 3 3.6 ;
        RECT 4.5 1.35 4.66 3.6 ;
        RECT 6.16 1.35 6.32 3.8 ;
    END
  END VIN
  PIN VVDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 0.83 6.99 1.03 ;
        RECT 0.35 1.03 0.51 2.29 ;
        RECT 2.01 1.03 2.17 2.29 ;
        RECT 3.67 1.03 3.83 2.29 ;
        RECT 5.33 1.03 5.49 2.29 ;
        RECT 6.99 0.83 7.15 2.29 ;
    END
  END VVDD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.85 7.5 6.07 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.61 7.5 0.61 ;
    END
  END VSS
END ed_hv_hdrsw_8

END LIBRARY
