VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_corner
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_corner 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END gd_corner

END LIBRARY
