VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_wldrvclk_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_wldrvclk_2 0 0 ;
  SIZE 12.48 BY 7.56 ;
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
        RECT 0 1.31 12.48 1.71 ;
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
        RECT 6.27 1.365 6.53 1.655 ;
        RECT 6.32 0.5 6.48 1.365 ;
        RECT 6.32 1.655 6.48 3.11 ;
        RECT 7.29 1.365 7.55 1.655 ;
        RECT 7.34 0.5 7.5 1.365 ;
        RECT 7.34 1.655 7.5 3.11 ;
        RECT 8.31 1.365 8.57 1.655 ;
        RECT 8.36 0.5 8.52 1.365 ;
        RECT 8.36 1.655 8.52 3.11 ;
        RECT 9.33 1.365 9.59 1.655 ;
        RECT 9.38 0.5 9.54 1.365 ;
        RECT 9.38 1.655 9.54 3.11 ;
        RECT 10.35 1.365 10.61 1.655 ;
        RECT 10.4 0.5 10.56 1.365 ;
        RECT 10.4 1.655 10.56 3.11 ;
      LAYER Metal2 ;
        RECT 6.255 1.41 10.625 1.61 ;
      LAYER Metal3 ;
        RECT 10.335 1.36 12.48 1.75 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.48 4 ;
        RECT 2.06 4 2.22 5.39 ;
        RECT 2.57 2.17 2.73 3.56 ;
        RECT 3.68 2.17 3.84 3.56 ;
        RECT 4.46 4 4.62 5.19 ;
        RECT 4.7 2.17 4.86 3.56 ;
        RECT 5.81 2.17 5.97 3.56 ;
        RECT 6.83 2.17 6.99 3.56 ;
        RECT 7.85 2.17 8.01 3.56 ;
        RECT 8.87 2.17 9.03 3.56 ;
        RECT 9.89 2.17 10.05 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
        RECT 0 7.34 12.48 7.78 ;
        RECT 2.57 0.22 2.73 1.1 ;
        RECT 3.68 0.22 3.84 1.1 ;
        RECT 3.77 5.92 3.93 7.34 ;
        RECT 4.7 0.22 4.86 1.1 ;
        RECT 5.81 0.22 5.97 1.1 ;
        RECT 6.83 0.22 6.99 1.1 ;
        RECT 7.85 0.22 8.01 1.1 ;
        RECT 8.87 0.22 9.03 1.1 ;
        RECT 9.89 0.22 10.05 1.1 ;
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
      RECT 5.16 1.365 5.42 1.655 ;
      RECT 5.21 0.5 5.37 1.365 ;
      RECT 5.21 1.655 5.37 3.11 ;
      RECT 5.725 1.36 6.055 1.825 ;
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
      RECT 5.195 1.415 5.385 1.605 ;
      RECT 5.795 1.415 5.985 1.605 ;
      RECT 6.305 1.415 6.495 1.605 ;
      RECT 7.325 1.415 7.515 1.605 ;
      RECT 8.345 1.415 8.535 1.605 ;
      RECT 9.365 1.415 9.555 1.605 ;
      RECT 10.385 1.415 10.575 1.605 ;
    LAYER Metal2 ;
      RECT 1.995 6.6 3.305 6.8 ;
      RECT 2.04 2.555 2.24 6.6 ;
      RECT 2.55 1.365 2.75 5.895 ;
      RECT 3.015 1.41 3.905 1.61 ;
      RECT 4.125 1.41 6.035 1.61 ;
    LAYER Via2 ;
      RECT 0.385 5.955 0.575 6.145 ;
      RECT 0.935 1.415 1.125 1.605 ;
      RECT 1.535 2.855 1.725 3.045 ;
      RECT 10.385 1.415 10.575 1.605 ;
    LAYER Via3 ;
      RECT 0.385 5.955 0.575 6.145 ;
      RECT 0.935 1.415 1.125 1.605 ;
    LAYER Via4 ;
      RECT 0.935 1.415 1.125 1.605 ;
  END
END gd_wldrvclk_2

END LIBRARY
