VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_wldrvclkh_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_wldrvclkh_1 0 0 ;
  SIZE 8.64 BY 3.78 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN DOT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.42 1.975 0.68 2.265 ;
        RECT 0.47 0.5 0.63 1.975 ;
        RECT 1.44 1.975 1.7 2.265 ;
        RECT 1.49 0.5 1.65 1.975 ;
      LAYER Metal2 ;
        RECT 0.26 2.02 1.715 2.22 ;
        RECT 0.26 2.22 0.46 3.78 ;
      LAYER Metal3 ;
        RECT 0 2.75 0.505 3.15 ;
    END
  END DOT
  PIN VG
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.91 1.34 1.21 1.68 ;
      LAYER Metal2 ;
        RECT 0.93 1.23 1.19 1.79 ;
      LAYER Metal3 ;
        RECT 0.835 1.41 1.585 1.61 ;
      LAYER Metal4 ;
        RECT 1.34 0 1.54 3.78 ;
    END
  END VG
  PIN SE0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.38 0 0.58 3.78 ;
    END
  END SE0
  PIN SE1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.95 1.34 3.25 1.68 ;
      LAYER Metal2 ;
        RECT 3 1.365 3.2 2.445 ;
      LAYER Metal3 ;
        RECT 0.815 2.2 3.245 2.4 ;
      LAYER Metal4 ;
        RECT 0.86 0 1.06 3.78 ;
    END
  END SE1
  PIN WL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.54 0.655 6.8 0.945 ;
        RECT 6.59 0.5 6.75 0.655 ;
        RECT 6.59 0.945 6.75 3.11 ;
        RECT 7.56 0.655 7.82 0.945 ;
        RECT 7.56 1.365 7.82 1.655 ;
        RECT 7.61 0.5 7.77 0.655 ;
        RECT 7.61 0.945 7.77 1.365 ;
        RECT 7.61 1.655 7.77 3.11 ;
      LAYER Metal2 ;
        RECT 6.525 0.7 7.835 0.9 ;
        RECT 7.59 0.9 7.79 1.655 ;
      LAYER Metal3 ;
        RECT 7.545 1.36 8.64 1.75 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 1.1 2.87 1.26 3.56 ;
        RECT 3.02 2.17 3.18 3.56 ;
        RECT 3.53 2.17 3.69 3.56 ;
        RECT 4.55 2.17 4.71 3.56 ;
        RECT 5.06 2.17 5.22 3.56 ;
        RECT 6.08 2.17 6.24 3.56 ;
        RECT 7.1 2.17 7.26 3.56 ;
        RECT 8.12 2.17 8.28 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0.07 0.22 0.23 2.63 ;
        RECT 3.53 0.22 3.69 1.1 ;
        RECT 5.06 0.22 5.22 1.1 ;
        RECT 6.08 0.22 6.24 1.1 ;
        RECT 7.1 0.22 7.26 1.1 ;
        RECT 8.12 0.22 8.28 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.93 0.5 1.19 1.1 ;
      RECT 1.95 0.5 2.21 1.1 ;
      RECT 2.46 2.755 2.72 3.045 ;
      RECT 2.51 0.5 2.67 2.755 ;
      RECT 2.51 3.045 2.67 3.13 ;
      RECT 2.97 0.5 3.23 1.1 ;
      RECT 3.445 1.36 3.775 1.825 ;
      RECT 3.99 1.365 4.25 1.655 ;
      RECT 4.04 0.5 4.2 1.365 ;
      RECT 4.04 1.655 4.2 3.11 ;
      RECT 4.975 1.36 5.305 1.825 ;
      RECT 5.52 1.365 5.78 1.655 ;
      RECT 5.57 0.5 5.73 1.365 ;
      RECT 5.57 1.655 5.73 3.11 ;
      RECT 7.015 1.36 7.345 1.825 ;
    LAYER Via1 ;
      RECT 0.455 2.025 0.645 2.215 ;
      RECT 0.965 0.705 1.155 0.895 ;
      RECT 0.965 1.415 1.155 1.605 ;
      RECT 1.475 2.025 1.665 2.215 ;
      RECT 1.985 0.705 2.175 0.895 ;
      RECT 2.495 2.805 2.685 2.995 ;
      RECT 3.005 0.705 3.195 0.895 ;
      RECT 3.005 1.415 3.195 1.605 ;
      RECT 3.515 1.415 3.705 1.605 ;
      RECT 4.025 1.415 4.215 1.605 ;
      RECT 5.045 1.415 5.235 1.605 ;
      RECT 5.555 1.415 5.745 1.605 ;
      RECT 6.575 0.705 6.765 0.895 ;
      RECT 7.085 1.415 7.275 1.605 ;
      RECT 7.595 0.705 7.785 0.895 ;
      RECT 7.595 1.415 7.785 1.605 ;
    LAYER Metal2 ;
      RECT 0.915 0.7 3.245 0.9 ;
      RECT 2.445 2.8 3.71 3 ;
      RECT 3.51 1.365 3.71 2.8 ;
      RECT 3.975 1.41 5.285 1.61 ;
      RECT 5.505 1.41 7.325 1.61 ;
    LAYER Via2 ;
      RECT 0.265 2.855 0.455 3.045 ;
      RECT 0.965 1.415 1.155 1.605 ;
      RECT 3.005 2.205 3.195 2.395 ;
      RECT 7.595 1.415 7.785 1.605 ;
    LAYER Via3 ;
      RECT 0.865 2.205 1.055 2.395 ;
      RECT 1.345 1.415 1.535 1.605 ;
  END
END gd_wldrvclkh_1

END LIBRARY
