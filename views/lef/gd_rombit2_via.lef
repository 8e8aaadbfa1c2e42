# Abutment-only pins (joined by abutting the next cell on the column grid, never routed;
# not on routing tracks): BL
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_rombit2_via
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_rombit2_via 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 0.93 0.865 1.19 ;
      LAYER Metal2 ;
        RECT 0.62 0 0.82 3.78 ;
    END
  END BL
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.43 0.4 1.77 ;
      LAYER Metal2 ;
        RECT 0.13 1.28 0.37 1.92 ;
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
        RECT 0.14 2.13 0.34 3.925 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.4 0.22 0.56 0.68 ;
      LAYER Metal2 ;
        RECT 0.14 -0.145 0.34 1.07 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.145 3.685 0.335 3.875 ;
      RECT 0.155 1.505 0.345 1.695 ;
      RECT 0.625 0.965 0.815 1.155 ;
    LAYER Via2 ;
      RECT 0.155 1.505 0.345 1.695 ;
  END
END gd_rombit2_via

END LIBRARY
