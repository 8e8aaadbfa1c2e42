VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_febias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_febias 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.93 1.36 1.44 1.64 ;
        RECT 1.39 2.405 1.65 2.695 ;
        RECT 1.44 0.5 1.6 0.72 ;
        RECT 1.44 0.72 2.305 0.88 ;
        RECT 1.44 0.88 1.6 2.405 ;
        RECT 2.305 0.5 2.465 1.1 ;
      LAYER Metal2 ;
        RECT 1.42 2.405 1.62 5.645 ;
      LAYER Metal3 ;
        RECT 1.24 5.37 1.8 5.63 ;
      LAYER Metal4 ;
        RECT 1.24 5.37 1.8 5.63 ;
      LAYER Metal5 ;
        RECT 0 5.3 6.72 5.7 ;
    END
  END IREF
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.305 1.36 2.635 1.64 ;
        RECT 5.185 1.36 5.515 1.825 ;
      LAYER Metal2 ;
        RECT 2.37 1.365 2.57 2.1 ;
        RECT 2.57 1.9 5.25 2.1 ;
        RECT 5.25 1.365 5.45 2.1 ;
    END
  END EN
  PIN VB
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 2.765 2.405 3.025 2.695 ;
        RECT 2.815 0.5 2.975 0.72 ;
        RECT 2.815 0.72 3.745 0.88 ;
        RECT 2.815 0.88 2.975 2.405 ;
        RECT 3.745 0.5 3.905 1.1 ;
      LAYER Metal2 ;
        RECT 2.795 2.405 2.995 6.745 ;
      LAYER Metal3 ;
        RECT 2.615 6.47 3.175 6.73 ;
      LAYER Metal4 ;
        RECT 2.615 6.47 3.175 6.73 ;
      LAYER Metal5 ;
        RECT 0 6.4 6.72 6.8 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 5.185 2.17 5.345 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0 7.34 6.72 7.78 ;
        RECT 0.8 0.22 0.96 1.1 ;
        RECT 4.255 0.22 4.415 1.1 ;
        RECT 5.185 0.22 5.345 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.745 1.36 4.075 1.64 ;
      RECT 5.645 2.755 5.905 3.045 ;
      RECT 5.695 0.5 5.855 2.755 ;
      RECT 5.695 3.045 5.855 3.11 ;
    LAYER Via1 ;
      RECT 1.425 2.455 1.615 2.645 ;
      RECT 2.375 1.415 2.565 1.605 ;
      RECT 2.8 2.455 2.99 2.645 ;
      RECT 3.815 1.415 4.005 1.605 ;
      RECT 5.255 1.415 5.445 1.605 ;
      RECT 5.68 2.805 5.87 2.995 ;
    LAYER Metal2 ;
      RECT 3.63 1.38 4.19 1.64 ;
      RECT 5.645 2.62 5.905 3.18 ;
    LAYER Via2 ;
      RECT 1.425 5.405 1.615 5.595 ;
      RECT 2.8 6.505 2.99 6.695 ;
      RECT 3.815 1.415 4.005 1.605 ;
      RECT 5.68 2.805 5.87 2.995 ;
    LAYER Metal3 ;
      RECT 3.81 1.365 4.01 3 ;
      RECT 4.01 2.8 5.92 3 ;
    LAYER Via3 ;
      RECT 1.425 5.405 1.615 5.595 ;
      RECT 2.8 6.505 2.99 6.695 ;
    LAYER Via4 ;
      RECT 1.425 5.405 1.615 5.595 ;
      RECT 2.8 6.505 2.99 6.695 ;
  END
END gd_febias

END LIBRARY
