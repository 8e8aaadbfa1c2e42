VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_wldrv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_wldrv_1 0 0 ;
  SIZE 10.56 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN DOT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.02 0.5 1.28 1.2 ;
      LAYER Metal2 ;
        RECT 1.05 0.655 1.25 3.095 ;
      LAYER Metal3 ;
        RECT 0 2.75 1.295 3.15 ;
    END
  END DOT
  PIN VG
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.34 0.7 1.68 ;
      LAYER Metal2 ;
        RECT 0.42 1.23 0.68 1.79 ;
      LAYER Metal3 ;
        RECT 0.42 1.23 0.68 1.79 ;
      LAYER Metal4 ;
        RECT 0.42 1.23 0.68 1.79 ;
      LAYER Metal5 ;
        RECT 0 1.31 10.56 1.71 ;
    END
  END VG
  PIN WL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.27 1.365 7.53 1.655 ;
        RECT 7.32 0.5 7.48 1.365 ;
        RECT 7.32 1.655 7.48 3.11 ;
        RECT 8.29 1.365 8.55 1.655 ;
        RECT 8.34 0.5 8.5 1.365 ;
        RECT 8.34 1.655 8.5 3.11 ;
      LAYER Metal2 ;
        RECT 7.255 1.41 8.565 1.61 ;
      LAYER Metal3 ;
        RECT 8.275 1.36 10.56 1.75 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.56 4 ;
        RECT 2.96 2.37 3.12 3.56 ;
        RECT 4.08 2.17 4.24 3.56 ;
        RECT 5.19 2.17 5.35 3.56 ;
        RECT 6.21 2.17 6.37 3.56 ;
        RECT 6.81 2.17 6.97 3.56 ;
        RECT 7.83 2.17 7.99 3.56 ;
        RECT 8.85 2.17 9.01 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 0 7.34 10.56 7.78 ;
        RECT 2.27 0.22 2.43 1.64 ;
        RECT 4.08 0.22 4.24 1.1 ;
        RECT 5.19 0.22 5.35 1.1 ;
        RECT 6.21 0.22 6.37 1.1 ;
        RECT 6.81 0.22 6.97 1.1 ;
        RECT 7.83 0.22 7.99 1.1 ;
        RECT 8.85 0.22 9.01 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.53 2.555 1.79 2.845 ;
      RECT 1.58 0.5 1.74 2.555 ;
      RECT 3.995 1.36 4.325 1.825 ;
      RECT 4.54 1.365 4.8 1.655 ;
      RECT 4.59 0.5 4.75 1.365 ;
      RECT 4.59 1.655 4.75 3.11 ;
      RECT 5.105 1.36 5.435 1.825 ;
      RECT 5.65 1.365 5.91 1.655 ;
      RECT 5.7 0.5 5.86 1.365 ;
      RECT 5.7 1.655 5.86 3.11 ;
      RECT 6.725 1.36 7.055 1.825 ;
    LAYER Via1 ;
      RECT 0.455 1.415 0.645 1.605 ;
      RECT 1.055 0.705 1.245 0.895 ;
      RECT 1.565 2.605 1.755 2.795 ;
      RECT 4.065 1.415 4.255 1.605 ;
      RECT 4.575 1.415 4.765 1.605 ;
      RECT 5.175 1.415 5.365 1.605 ;
      RECT 5.685 1.415 5.875 1.605 ;
      RECT 6.795 1.415 6.985 1.605 ;
      RECT 7.305 1.415 7.495 1.605 ;
      RECT 8.325 1.415 8.515 1.605 ;
    LAYER Metal2 ;
      RECT 1.515 2.6 3.44 2.8 ;
      RECT 3.44 1.41 4.305 1.61 ;
      RECT 3.44 1.61 3.64 2.8 ;
      RECT 4.525 1.41 5.415 1.61 ;
      RECT 5.635 1.41 7.035 1.61 ;
    LAYER Via2 ;
      RECT 0.455 1.415 0.645 1.605 ;
      RECT 1.055 2.855 1.245 3.045 ;
      RECT 8.325 1.415 8.515 1.605 ;
    LAYER Via3 ;
      RECT 0.455 1.415 0.645 1.605 ;
    LAYER Via4 ;
      RECT 0.455 1.415 0.645 1.605 ;
  END
END gd_wldrv_1

END LIBRARY
