VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_wldrvclkh_0
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_wldrvclkh_0 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN DOT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.51 0.5 0.77 1.1 ;
      LAYER Metal2 ;
        RECT 0.26 0.7 0.785 0.9 ;
        RECT 0.26 0.9 0.46 3.78 ;
      LAYER Metal3 ;
        RECT 0 2.75 0.505 3.15 ;
    END
  END DOT
  PIN VG
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.34 1.045 1.68 ;
      LAYER Metal2 ;
        RECT 0.765 1.23 1.025 1.79 ;
      LAYER Metal3 ;
        RECT 0.75 1.41 1.585 1.61 ;
      LAYER Metal4 ;
        RECT 1.34 0 1.54 3.78 ;
    END
  END VG
  PIN SE0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.02 1.34 2.32 1.68 ;
      LAYER Metal2 ;
        RECT 2.07 1.365 2.27 2.445 ;
      LAYER Metal3 ;
        RECT 0.335 2.2 2.315 2.4 ;
      LAYER Metal4 ;
        RECT 0.38 0 0.58 3.78 ;
    END
  END SE0
  PIN SE1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.86 0 1.06 3.78 ;
    END
  END SE1
  PIN WL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.61 1.365 5.87 1.655 ;
        RECT 5.66 0.5 5.82 1.365 ;
        RECT 5.66 1.655 5.82 3.11 ;
        RECT 6.63 1.365 6.89 1.655 ;
        RECT 6.68 0.5 6.84 1.365 ;
        RECT 6.68 1.655 6.84 3.11 ;
      LAYER Metal2 ;
        RECT 5.595 1.41 6.905 1.61 ;
      LAYER Metal3 ;
        RECT 6.615 1.36 7.68 1.75 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.17 2.87 0.33 3.56 ;
        RECT 2.09 2.17 2.25 3.56 ;
        RECT 2.6 2.17 2.76 3.56 ;
        RECT 3.62 2.17 3.78 3.56 ;
        RECT 4.64 2.17 4.8 3.56 ;
        RECT 5.15 2.17 5.31 3.56 ;
        RECT 6.17 2.17 6.33 3.56 ;
        RECT 7.19 2.17 7.35 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.17 0.22 0.33 2.63 ;
        RECT 2.6 0.22 2.76 1.1 ;
        RECT 3.62 0.22 3.78 1.1 ;
        RECT 4.64 0.22 4.8 1.1 ;
        RECT 5.15 0.22 5.31 1.1 ;
        RECT 6.17 0.22 6.33 1.1 ;
        RECT 7.19 0.22 7.35 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.02 0.5 1.28 1.1 ;
      RECT 1.53 2.755 1.79 3.045 ;
      RECT 1.58 0.5 1.74 2.755 ;
      RECT 1.58 3.045 1.74 3.13 ;
      RECT 2.04 0.5 2.3 1.1 ;
      RECT 2.515 1.36 2.845 1.825 ;
      RECT 3.06 1.365 3.32 1.655 ;
      RECT 3.11 0.5 3.27 1.365 ;
      RECT 3.11 1.655 3.27 3.11 ;
      RECT 3.535 1.36 3.865 1.825 ;
      RECT 4.08 1.365 4.34 1.655 ;
      RECT 4.13 0.5 4.29 1.365 ;
      RECT 4.13 1.655 4.29 3.11 ;
      RECT 5.065 1.36 5.395 1.825 ;
    LAYER Via1 ;
      RECT 0.545 0.705 0.735 0.895 ;
      RECT 0.8 1.415 0.99 1.605 ;
      RECT 1.055 0.705 1.245 0.895 ;
      RECT 1.565 2.805 1.755 2.995 ;
      RECT 2.075 0.705 2.265 0.895 ;
      RECT 2.075 1.415 2.265 1.605 ;
      RECT 2.585 1.415 2.775 1.605 ;
      RECT 3.095 1.415 3.285 1.605 ;
      RECT 3.605 1.415 3.795 1.605 ;
      RECT 4.115 1.415 4.305 1.605 ;
      RECT 5.135 1.415 5.325 1.605 ;
      RECT 5.645 1.415 5.835 1.605 ;
      RECT 6.665 1.415 6.855 1.605 ;
    LAYER Metal2 ;
      RECT 1.005 0.7 2.315 0.9 ;
      RECT 1.515 2.8 2.78 3 ;
      RECT 2.58 1.365 2.78 2.8 ;
      RECT 3.045 1.41 3.845 1.61 ;
      RECT 4.065 1.41 5.375 1.61 ;
    LAYER Via2 ;
      RECT 0.265 2.855 0.455 3.045 ;
      RECT 0.8 1.415 0.99 1.605 ;
      RECT 2.075 2.205 2.265 2.395 ;
      RECT 6.665 1.415 6.855 1.605 ;
    LAYER Via3 ;
      RECT 0.385 2.205 0.575 2.395 ;
      RECT 1.345 1.415 1.535 1.605 ;
  END
END gd_wldrvclkh_0

END LIBRARY
