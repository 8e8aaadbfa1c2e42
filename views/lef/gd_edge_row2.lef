VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_edge_row2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_edge_row2 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END gd_edge_row2

END LIBRARY
