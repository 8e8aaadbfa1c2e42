VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_wlpass
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_wlpass 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN WL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.45 2.88 1.75 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
END gd_wlpass

END LIBRARY
