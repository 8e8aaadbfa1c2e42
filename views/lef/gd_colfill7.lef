VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_colfill7
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_colfill7 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN SELB0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.32 0.96 0.52 ;
    END
  END SELB0
  PIN SELB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 0.96 0.94 ;
    END
  END SELB1
  PIN SELB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.16 0.96 1.36 ;
    END
  END SELB2
  PIN SELB3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 0.96 1.78 ;
    END
  END SELB3
  PIN PCHB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.2 0.96 6.4 ;
    END
  END PCHB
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
        RECT 0 7.34 0.96 7.78 ;
    END
  END VSS
END gd_colfill7

END LIBRARY
