# Abutment-only pins (joined by abutting the next cell on the column grid, never routed;
# not on routing tracks): BL
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_precharge
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_precharge 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 2.12 0.865 2.38 ;
        RECT 0.35 5.18 0.865 5.44 ;
      LAYER Metal2 ;
        RECT 0.62 0 0.82 7.56 ;
    END
  END BL
  PIN PCHB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.43 0.4 1.77 ;
        RECT 0.1 5.79 0.4 6.13 ;
      LAYER Metal2 ;
        RECT 0.15 1.28 0.35 6.28 ;
      LAYER Metal3 ;
        RECT 0 1.45 0.96 1.75 ;
    END
  END PCHB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.4 4 ;
        RECT 0.4 2.63 0.56 4.93 ;
        RECT 0.56 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0 7.34 0.96 7.78 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.155 1.505 0.345 1.695 ;
      RECT 0.155 5.865 0.345 6.055 ;
      RECT 0.625 2.155 0.815 2.345 ;
      RECT 0.625 5.215 0.815 5.405 ;
    LAYER Via2 ;
      RECT 0.155 1.505 0.345 1.695 ;
  END
END gd_precharge

END LIBRARY
