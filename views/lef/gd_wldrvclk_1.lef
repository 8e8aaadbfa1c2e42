VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_wldrvclk_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_wldrvclk_1 0 0 ;
  SIZE 8.64 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN DOT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.5 0.5 1.76 1.2 ;
      LAYER Metal2 ;
        RECT 1.53 0.655 1.73 3.095 ;
      LAYER Metal3 ;
        RECT 0 2.75 1.775 3.15 ;
    END
  END DOT
  PIN VG
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.34 1.18 1.68 ;
      LAYER Metal2 ;
        RECT 0.9 1.23 1.16 1.79 ;
      LAYER Metal3 ;
        RECT 0.9 1.23 1.16 1.79 ;
      LAYER Metal4 ;
        RECT 0.9 1.23 1.16 1.79 ;
      LAYER Metal5 ;
        RECT 0 1.31 8.64 1.71 ;
    END
  END VG
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 5.88 0.63 6.22 ;
      LAYER Metal2 ;
        RECT 0.35 5.77 0.61 6.33 ;
      LAYER Metal3 ;
        RECT 0.35 5.77 0.61 6.33 ;
      LAYER Metal4 ;
        RECT 0.38 0 0.58 7.56 ;
    END
  END SE
  PIN WL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.76 1.365 6.02 1.655 ;
        RECT 5.81 0.5 5.97 1.365 ;
        RECT 5.81 1.655 5.97 3.11 ;
        RECT 6.78 1.365 7.04 1.655 ;
        RECT 6.83 0.5 6.99 1.365 ;
        RECT 6.83 1.655 6.99 3.11 ;
      LAYER Metal2 ;
        RECT 5.745 1.41 7.055 1.61 ;
      LAYER Metal3 ;
        RECT 6.765 1.36 8.64 1.75 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 2.06 4 2.22 5.39 ;
        RECT 2.57 2.17 2.73 3.56 ;
        RECT 3.68 2.17 3.84 3.56 ;
        RECT 4.46 4 4.62 5.19 ;
        RECT 4.7 2.17 4.86 3.56 ;
        RECT 5.3 2.17 5.46 3.56 ;
        RECT 6.32 2.17 6.48 3.56 ;
        RECT 7.34 2.17 7.5 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0 7.34 8.64 7.78 ;
        RECT 2.57 0.22 2.73 1.1 ;
        RECT 3.68 0.22 3.84 1.1 ;
        RECT 3.77 5.92 3.93 7.34 ;
        RECT 4.7 0.22 4.86 1.1 ;
        RECT 5.3 0.22 5.46 1.1 ;
        RECT 6.32 0.22 6.48 1.1 ;
        RECT 7.34 0.22 7.5 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.01 2.555 2.27 2.845 ;
      RECT 2.01 6.36 2.27 7.06 ;
      RECT 2.06 0.5 2.22 2.555 ;
      RECT 2.485 1.36 2.815 1.825 ;
      RECT 2.52 5.605 2.78 5.895 ;
      RECT 2.57 4.43 2.73 5.605 ;
      RECT 2.57 5.895 2.73 7.06 ;
      RECT 2.73 4.98 3.29 5.14 ;
      RECT 3.03 1.365 3.29 1.655 ;
      RECT 3.03 6.36 3.29 7.06 ;
      RECT 3.08 0.5 3.24 1.365 ;
      RECT 3.08 1.655 3.24 3.11 ;
      RECT 3.595 1.36 3.925 1.825 ;
      RECT 4.14 1.365 4.4 1.655 ;
      RECT 4.19 0.5 4.35 1.365 ;
      RECT 4.19 1.655 4.35 3.11 ;
      RECT 5.215 1.36 5.545 1.825 ;
    LAYER Via1 ;
      RECT 0.385 5.955 0.575 6.145 ;
      RECT 0.935 1.415 1.125 1.605 ;
      RECT 1.535 0.705 1.725 0.895 ;
      RECT 2.045 2.605 2.235 2.795 ;
      RECT 2.045 6.605 2.235 6.795 ;
      RECT 2.555 1.415 2.745 1.605 ;
      RECT 2.555 5.655 2.745 5.845 ;
      RECT 3.065 1.415 3.255 1.605 ;
      RECT 3.065 6.605 3.255 6.795 ;
      RECT 3.665 1.415 3.855 1.605 ;
      RECT 4.175 1.415 4.365 1.605 ;
      RECT 5.285 1.415 5.475 1.605 ;
      RECT 5.795 1.415 5.985 1.605 ;
      RECT 6.815 1.415 7.005 1.605 ;
    LAYER Metal2 ;
      RECT 1.995 6.6 3.305 6.8 ;
      RECT 2.04 2.555 2.24 6.6 ;
      RECT 2.55 1.365 2.75 5.895 ;
      RECT 3.015 1.41 3.905 1.61 ;
      RECT 4.125 1.41 5.525 1.61 ;
    LAYER Via2 ;
      RECT 0.385 5.955 0.575 6.145 ;
      RECT 0.935 1.415 1.125 1.605 ;
      RECT 1.535 2.855 1.725 3.045 ;
      RECT 6.815 1.415 7.005 1.605 ;
    LAYER Via3 ;
      RECT 0.385 5.955 0.575 6.145 ;
      RECT 0.935 1.415 1.125 1.605 ;
    LAYER Via4 ;
      RECT 0.935 1.415 1.125 1.605 ;
  END
END gd_wldrvclk_1

END LIBRARY
