VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_tap2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_tap2 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN WL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.45 0.96 1.75 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
      LAYER Metal2 ;
        RECT 0.6 3.46 0.84 4.1 ;
      LAYER Metal3 ;
        RECT 0.6 3.46 0.84 4.1 ;
      LAYER Metal4 ;
        RECT 0.62 -0.32 0.82 4.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
      LAYER Metal2 ;
        RECT 0.12 -0.32 0.36 0.32 ;
      LAYER Metal3 ;
        RECT 0.12 -0.32 0.36 0.32 ;
      LAYER Metal4 ;
        RECT 0.14 -0.32 0.34 4.1 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.625 3.685 0.815 3.875 ;
    LAYER Via2 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.625 3.685 0.815 3.875 ;
    LAYER Via3 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.625 3.685 0.815 3.875 ;
  END
END gd_tap2

END LIBRARY
