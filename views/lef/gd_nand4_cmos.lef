VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_nand4_cmos
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_nand4_cmos 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.35 1.115 2.68 1.64 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 1.115 2.17 1.64 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.33 1.115 1.66 1.64 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.82 1.115 1.15 1.64 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.82 1.82 2.86 1.98 ;
        RECT 0.82 1.98 0.98 3.11 ;
        RECT 1.84 1.98 2 3.11 ;
        RECT 2.86 0.5 3.02 3.11 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1.33 2.17 1.49 3.56 ;
        RECT 2.35 2.17 2.51 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 3.84 7.78 ;
        RECT 0.82 0.22 0.98 0.76 ;
    END
  END VSS
END gd_nand4_cmos

END LIBRARY
