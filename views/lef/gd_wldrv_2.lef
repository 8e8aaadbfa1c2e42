VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_wldrv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_wldrv_2 0 0 ;
  SIZE 13.44 BY 7.56 ;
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
        RECT 0 1.31 13.44 1.71 ;
    END
  END VG
  PIN WL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.78 1.365 8.04 1.655 ;
        RECT 7.83 0.5 7.99 1.365 ;
        RECT 7.83 1.655 7.99 3.11 ;
        RECT 8.8 1.365 9.06 1.655 ;
        RECT 8.85 0.5 9.01 1.365 ;
        RECT 8.85 1.655 9.01 3.11 ;
        RECT 9.82 1.365 10.08 1.655 ;
        RECT 9.87 0.5 10.03 1.365 ;
        RECT 9.87 1.655 10.03 3.11 ;
        RECT 10.84 1.365 11.1 1.655 ;
        RECT 10.89 0.5 11.05 1.365 ;
        RECT 10.89 1.655 11.05 3.11 ;
        RECT 11.86 1.365 12.12 1.655 ;
        RECT 11.91 0.5 12.07 1.365 ;
        RECT 11.91 1.655 12.07 3.11 ;
      LAYER Metal2 ;
        RECT 7.765 1.41 12.135 1.61 ;
      LAYER Metal3 ;
        RECT 11.845 1.36 13.44 1.75 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
        RECT 2.96 2.37 3.12 3.56 ;
        RECT 4.08 2.17 4.24 3.56 ;
        RECT 5.19 2.17 5.35 3.56 ;
        RECT 6.21 2.17 6.37 3.56 ;
        RECT 7.32 2.17 7.48 3.56 ;
        RECT 8.34 2.17 8.5 3.56 ;
        RECT 9.36 2.17 9.52 3.56 ;
        RECT 10.38 2.17 10.54 3.56 ;
        RECT 11.4 2.17 11.56 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 0 7.34 13.44 7.78 ;
        RECT 2.27 0.22 2.43 1.64 ;
        RECT 4.08 0.22 4.24 1.1 ;
        RECT 5.19 0.22 5.35 1.1 ;
        RECT 6.21 0.22 6.37 1.1 ;
        RECT 7.32 0.22 7.48 1.1 ;
        RECT 8.34 0.22 8.5 1.1 ;
        RECT 9.36 0.22 9.52 1.1 ;
        RECT 10.38 0.22 10.54 1.1 ;
        RECT 11.4 0.22 11.56 1.1 ;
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
      RECT 6.67 1.365 6.93 1.655 ;
      RECT 6.72 0.5 6.88 1.365 ;
      RECT 6.72 1.655 6.88 3.11 ;
      RECT 7.235 1.36 7.565 1.825 ;
    LAYER Via1 ;
      RECT 0.455 1.415 0.645 1.605 ;
      RECT 1.055 0.705 1.245 0.895 ;
      RECT 1.565 2.605 1.755 2.795 ;
      RECT 4.065 1.415 4.255 1.605 ;
      RECT 4.575 1.415 4.765 1.605 ;
      RECT 5.175 1.415 5.365 1.605 ;
      RECT 5.685 1.415 5.875 1.605 ;
      RECT 6.705 1.415 6.895 1.605 ;
      RECT 7.305 1.415 7.495 1.605 ;
      RECT 7.815 1.415 8.005 1.605 ;
      RECT 8.835 1.415 9.025 1.605 ;
      RECT 9.855 1.415 10.045 1.605 ;
      RECT 10.875 1.415 11.065 1.605 ;
      RECT 11.895 1.415 12.085 1.605 ;
    LAYER Metal2 ;
      RECT 1.515 2.6 3.44 2.8 ;
      RECT 3.44 1.41 4.305 1.61 ;
      RECT 3.44 1.61 3.64 2.8 ;
      RECT 4.525 1.41 5.415 1.61 ;
      RECT 5.635 1.41 7.545 1.61 ;
    LAYER Via2 ;
      RECT 0.455 1.415 0.645 1.605 ;
      RECT 1.055 2.855 1.245 3.045 ;
      RECT 11.895 1.415 12.085 1.605 ;
    LAYER Via3 ;
      RECT 0.455 1.415 0.645 1.605 ;
    LAYER Via4 ;
      RECT 0.455 1.415 0.645 1.605 ;
  END
END gd_wldrv_2

END LIBRARY
