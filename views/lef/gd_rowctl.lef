VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_rowctl
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_rowctl 0 0 ;
  SIZE 11.52 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN WIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 1.365 1.13 1.655 ;
        RECT 0.79 5.905 1.13 6.195 ;
        RECT 3.67 1.365 4.01 1.655 ;
        RECT 3.67 5.905 4.01 6.195 ;
        RECT 8.23 1.365 8.57 1.655 ;
      LAYER Metal2 ;
        RECT 0.86 1.365 1.06 6.195 ;
        RECT 1.06 3.1 8.3 3.3 ;
        RECT 3.74 1.365 3.94 3.1 ;
        RECT 3.74 3.3 3.94 6.195 ;
        RECT 8.3 1.365 8.5 3.345 ;
    END
  END WIN
  PIN A2T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 5.905 2.09 6.195 ;
      LAYER Metal2 ;
        RECT 1.82 5.905 2.02 6.795 ;
    END
  END A2T
  PIN A2C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 1.365 2.09 1.655 ;
      LAYER Metal2 ;
        RECT 1.82 0.765 2.02 1.655 ;
    END
  END A2C
  PIN SE0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.26 0.5 5.42 1.84 ;
        RECT 5.26 1.84 7.25 2 ;
        RECT 5.26 2 5.42 3.13 ;
        RECT 6.28 0.5 6.44 1.84 ;
        RECT 6.28 2 6.44 3.13 ;
        RECT 7.25 1.775 7.51 2.065 ;
        RECT 7.3 0.5 7.46 1.775 ;
        RECT 7.3 2.065 7.46 3.13 ;
      LAYER Metal2 ;
        RECT 7.28 1.775 7.48 2.665 ;
      LAYER Metal3 ;
        RECT 0.335 2.42 7.525 2.62 ;
      LAYER Metal4 ;
        RECT 0.38 0 0.58 7.56 ;
    END
  END SE0
  PIN SE1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.26 4.43 5.42 5.56 ;
        RECT 5.26 5.56 7.25 5.72 ;
        RECT 5.26 5.72 5.42 7.06 ;
        RECT 6.28 4.43 6.44 5.56 ;
        RECT 6.28 5.72 6.44 7.06 ;
        RECT 7.25 5.495 7.51 5.785 ;
        RECT 7.3 4.43 7.46 5.495 ;
        RECT 7.3 5.785 7.46 7.06 ;
      LAYER Metal2 ;
        RECT 7.28 4.895 7.48 5.785 ;
      LAYER Metal3 ;
        RECT 0.815 4.94 7.525 5.14 ;
      LAYER Metal4 ;
        RECT 0.86 0 1.06 7.56 ;
    END
  END SE1
  PIN RWL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.8 1.775 10.06 2.065 ;
        RECT 9.85 0.5 10.01 1.775 ;
        RECT 9.85 2.065 10.01 3.13 ;
      LAYER Metal2 ;
        RECT 9.83 1.455 10.03 2.18 ;
      LAYER Metal3 ;
        RECT 9.785 1.45 11.52 1.75 ;
    END
  END RWL
  PIN VG
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 1.34 0 1.54 7.56 ;
    END
  END VG
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
        RECT 0.4 2.53 0.56 3.56 ;
        RECT 0.4 4 0.56 5.03 ;
        RECT 2.32 2.53 2.48 3.56 ;
        RECT 2.32 4 2.48 5.03 ;
        RECT 4.24 2.53 4.4 3.56 ;
        RECT 4.24 4 4.4 5.03 ;
        RECT 4.75 2.53 4.91 3.56 ;
        RECT 4.75 4 4.91 5.03 ;
        RECT 5.77 2.53 5.93 3.56 ;
        RECT 5.77 4 5.93 5.03 ;
        RECT 6.79 2.53 6.95 3.56 ;
        RECT 6.79 4 6.95 5.03 ;
        RECT 7.81 2.53 7.97 3.56 ;
        RECT 7.81 4 7.97 5.03 ;
        RECT 8.32 2.53 8.48 3.56 ;
        RECT 9.34 2.53 9.5 3.56 ;
        RECT 10.36 2.53 10.52 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 0 7.34 11.52 7.78 ;
        RECT 0.4 0.22 0.56 1.1 ;
        RECT 0.4 6.46 0.56 7.34 ;
        RECT 4.24 0.22 4.4 1.1 ;
        RECT 4.24 6.46 4.4 7.34 ;
        RECT 4.75 0.22 4.91 1.1 ;
        RECT 4.75 6.46 4.91 7.34 ;
        RECT 5.77 0.22 5.93 1.1 ;
        RECT 5.77 6.46 5.93 7.34 ;
        RECT 6.79 0.22 6.95 1.1 ;
        RECT 6.79 6.46 6.95 7.34 ;
        RECT 7.81 0.22 7.97 1.1 ;
        RECT 7.81 6.46 7.97 7.34 ;
        RECT 8.32 0.22 8.48 0.76 ;
        RECT 9.34 0.22 9.5 1.1 ;
        RECT 10.36 0.22 10.52 1.1 ;
      LAYER Metal2 ;
        RECT 10.94 5.815 11.14 7.705 ;
      LAYER Metal3 ;
        RECT 10.895 5.81 11.52 6.11 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.36 1.84 4.75 2 ;
      RECT 1.36 2 1.52 3.13 ;
      RECT 1.36 4.43 1.52 5.56 ;
      RECT 1.36 5.56 4.75 5.72 ;
      RECT 2.32 0.5 2.48 1.84 ;
      RECT 2.32 5.72 2.48 7.06 ;
      RECT 3.28 2 3.44 3.13 ;
      RECT 3.28 4.43 3.44 5.56 ;
      RECT 4.66 1.365 5 1.655 ;
      RECT 4.66 5.905 5 6.195 ;
      RECT 4.75 1.655 4.91 2 ;
      RECT 4.75 5.56 4.91 5.905 ;
      RECT 8.83 0.5 8.99 1.43 ;
      RECT 8.83 1.43 9.25 1.59 ;
      RECT 8.83 1.59 8.99 3.13 ;
      RECT 9.25 1.365 9.59 1.655 ;
    LAYER Via1 ;
      RECT 0.865 1.415 1.055 1.605 ;
      RECT 0.865 5.955 1.055 6.145 ;
      RECT 1.825 1.415 2.015 1.605 ;
      RECT 1.825 5.955 2.015 6.145 ;
      RECT 3.745 1.415 3.935 1.605 ;
      RECT 3.745 5.955 3.935 6.145 ;
      RECT 7.285 1.825 7.475 2.015 ;
      RECT 7.285 5.545 7.475 5.735 ;
      RECT 8.305 1.415 8.495 1.605 ;
      RECT 9.835 1.825 10.025 2.015 ;
      RECT 10.945 7.465 11.135 7.655 ;
    LAYER Via2 ;
      RECT 7.285 2.425 7.475 2.615 ;
      RECT 7.285 4.945 7.475 5.135 ;
      RECT 9.835 1.505 10.025 1.695 ;
      RECT 10.945 5.865 11.135 6.055 ;
    LAYER Via3 ;
      RECT 0.385 2.425 0.575 2.615 ;
      RECT 0.865 4.945 1.055 5.135 ;
  END
END gd_rowctl

END LIBRARY
