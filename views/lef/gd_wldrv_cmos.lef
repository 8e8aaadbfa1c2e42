VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_wldrv_cmos
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_wldrv_cmos 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 1.36 0.795 1.825 ;
    END
  END A
  PIN WL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.25 1.365 4.51 1.655 ;
        RECT 4.3 0.5 4.46 1.365 ;
        RECT 4.3 1.655 4.46 3.11 ;
        RECT 5.27 1.365 5.53 1.655 ;
        RECT 5.32 0.5 5.48 1.365 ;
        RECT 5.32 1.655 5.48 3.11 ;
        RECT 6.29 1.365 6.55 1.655 ;
        RECT 6.34 0.5 6.5 1.365 ;
        RECT 6.34 1.655 6.5 3.11 ;
        RECT 7.31 1.365 7.57 1.655 ;
        RECT 7.36 0.5 7.52 1.365 ;
        RECT 7.36 1.655 7.52 3.11 ;
        RECT 8.33 1.365 8.59 1.655 ;
        RECT 8.38 0.5 8.54 1.365 ;
        RECT 8.38 1.655 8.54 3.11 ;
      LAYER Metal2 ;
        RECT 4.235 1.41 8.605 1.61 ;
      LAYER Metal3 ;
        RECT 8.315 1.36 9.6 1.75 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
        RECT 0.55 2.17 0.71 3.56 ;
        RECT 1.66 2.17 1.82 3.56 ;
        RECT 2.68 2.17 2.84 3.56 ;
        RECT 3.79 2.17 3.95 3.56 ;
        RECT 4.81 2.17 4.97 3.56 ;
        RECT 5.83 2.17 5.99 3.56 ;
        RECT 6.85 2.17 7.01 3.56 ;
        RECT 7.87 2.17 8.03 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0 7.34 9.6 7.78 ;
        RECT 0.55 0.22 0.71 1.1 ;
        RECT 1.66 0.22 1.82 1.1 ;
        RECT 2.68 0.22 2.84 1.1 ;
        RECT 3.79 0.22 3.95 1.1 ;
        RECT 4.81 0.22 4.97 1.1 ;
        RECT 5.83 0.22 5.99 1.1 ;
        RECT 6.85 0.22 7.01 1.1 ;
        RECT 7.87 0.22 8.03 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.01 1.365 1.27 1.655 ;
      RECT 1.06 0.5 1.22 1.365 ;
      RECT 1.06 1.655 1.22 3.11 ;
      RECT 1.575 1.36 1.905 1.825 ;
      RECT 2.12 1.365 2.38 1.655 ;
      RECT 2.17 0.5 2.33 1.365 ;
      RECT 2.17 1.655 2.33 3.11 ;
      RECT 3.14 1.365 3.4 1.655 ;
      RECT 3.19 0.5 3.35 1.365 ;
      RECT 3.19 1.655 3.35 3.11 ;
      RECT 3.705 1.36 4.035 1.825 ;
    LAYER Via1 ;
      RECT 1.045 1.415 1.235 1.605 ;
      RECT 1.645 1.415 1.835 1.605 ;
      RECT 2.155 1.415 2.345 1.605 ;
      RECT 3.175 1.415 3.365 1.605 ;
      RECT 3.775 1.415 3.965 1.605 ;
      RECT 4.285 1.415 4.475 1.605 ;
      RECT 5.305 1.415 5.495 1.605 ;
      RECT 6.325 1.415 6.515 1.605 ;
      RECT 7.345 1.415 7.535 1.605 ;
      RECT 8.365 1.415 8.555 1.605 ;
    LAYER Metal2 ;
      RECT 0.995 1.41 1.885 1.61 ;
      RECT 2.105 1.41 4.015 1.61 ;
    LAYER Via2 ;
      RECT 8.365 1.415 8.555 1.605 ;
  END
END gd_wldrv_cmos

END LIBRARY
