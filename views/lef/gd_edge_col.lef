# Abutment-only pins (joined by abutting the next cell on the column grid, never routed;
# not on routing tracks): BL
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_edge_col
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_edge_col 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 0 0.82 3.78 ;
    END
  END BL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END gd_edge_col

END LIBRARY
