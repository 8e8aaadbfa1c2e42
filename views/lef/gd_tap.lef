VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_tap 0 0 ;
  SIZE 0.96 BY 7.56 ;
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
        RECT 0.62 -0.32 0.82 7.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0 7.34 0.96 7.78 ;
      LAYER Metal2 ;
        RECT 0.12 -0.32 0.36 0.32 ;
        RECT 0.12 7.24 0.36 7.88 ;
      LAYER Metal3 ;
        RECT 0.12 -0.32 0.36 0.32 ;
        RECT 0.12 7.24 0.36 7.88 ;
      LAYER Metal4 ;
        RECT 0.14 -0.32 0.34 7.88 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.145 7.465 0.335 7.655 ;
      RECT 0.625 3.685 0.815 3.875 ;
    LAYER Via2 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.145 7.465 0.335 7.655 ;
      RECT 0.625 3.685 0.815 3.875 ;
    LAYER Via3 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.145 7.465 0.335 7.655 ;
      RECT 0.625 3.685 0.815 3.875 ;
  END
END gd_tap

END LIBRARY
