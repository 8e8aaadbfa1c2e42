VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_edge_sa
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_edge_sa 0 0 ;
  SIZE 0.96 BY 15.12 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
        RECT 0 11.12 0.96 11.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0 7.34 0.96 7.78 ;
        RECT 0 14.9 0.96 15.34 ;
    END
  END VSS
END gd_edge_sa

END LIBRARY
