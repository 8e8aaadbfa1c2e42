VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_iref
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_iref 0 0 ;
  SIZE 8.64 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 1.365 1.13 1.655 ;
      LAYER Metal2 ;
        RECT 0.86 1.365 1.06 2.255 ;
    END
  END EN
  PIN IREF
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 6.8 4.42 7.1 5.38 ;
      LAYER Metal2 ;
        RECT 6.39 4.755 7.05 5.645 ;
    END
  END IREF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 0.88 2.53 1.04 3.56 ;
        RECT 1.9 2.53 2.06 3.56 ;
        RECT 2.92 2.53 3.08 3.56 ;
        RECT 3.94 2.53 4.1 3.56 ;
        RECT 4.96 2.53 5.12 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0 7.34 8.64 7.78 ;
        RECT 0.88 0.22 1.04 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.39 0.5 1.55 1.43 ;
      RECT 1.39 1.43 1.81 1.59 ;
      RECT 1.39 1.59 1.55 3.13 ;
      RECT 1.81 1.365 2.15 1.655 ;
      RECT 2.34 4.42 2.64 5.38 ;
      RECT 2.36 1.775 2.62 2 ;
      RECT 2.36 2 2.62 2.065 ;
      RECT 2.41 2.065 2.57 3.13 ;
      RECT 2.62 1.84 4.45 2 ;
      RECT 3.43 2 3.59 3.13 ;
      RECT 4.45 1.84 4.61 3.13 ;
    LAYER Via1 ;
      RECT 0.865 1.415 1.055 1.605 ;
      RECT 2.395 1.825 2.585 2.015 ;
      RECT 2.395 4.805 2.585 4.995 ;
      RECT 6.855 4.805 7.045 4.995 ;
    LAYER Metal2 ;
      RECT 2.39 1.775 2.59 5.045 ;
  END
END gd_iref

END LIBRARY
