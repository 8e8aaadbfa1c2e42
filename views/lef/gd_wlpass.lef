VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_wlpass
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_wlpass 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN WL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.45 3.84 1.75 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
END gd_wlpass

END LIBRARY
