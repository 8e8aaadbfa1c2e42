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
        RECT 6.31 1.365 6.65 1.655 ;
      LAYER Metal2 ;
        RECT 0.86 1.365 1.06 6.195 ;
        RECT 1.06 3.1 6.38 3.3 ;
        RECT 6.38 1.365 6.58 3.345 ;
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
        RECT 3.34 0.5 3.5 1.84 ;
        RECT 3.34 1.84 5.33 2 ;
        RECT 3.34 2 3.5 3.13 ;
        RECT 4.36 0.5 4.52 1.84 ;
        RECT 4.36 2 4.52 3.13 ;
        RECT 5.33 1.775 5.59 2.065 ;
        RECT 5.38 0.5 5.54 1.775 ;
        RECT 5.38 2.065 5.54 3.13 ;
      LAYER Metal2 ;
        RECT 5.36 1.775 5.56 2.665 ;
      LAYER Metal3 ;
        RECT 0.335 2.42 5.605 2.62 ;
      LAYER Metal4 ;
        RECT 0.38 0 0.58 7.56 ;
    END
  END SE0
  PIN SE1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.34 4.43 3.5 5.56 ;
        RECT 3.34 5.56 5.33 5.72 ;
        RECT 3.34 5.72 3.5 7.06 ;
        RECT 4.36 4.43 4.52 5.56 ;
        RECT 4.36 5.72 4.52 7.06 ;
        RECT 5.33 5.495 5.59 5.785 ;
        RECT 5.38 4.43 5.54 5.495 ;
        RECT 5.38 5.785 5.54 7.06 ;
      LAYER Metal2 ;
        RECT 5.36 4.895 5.56 5.785 ;
      LAYER Metal3 ;
        RECT 0.815 4.94 5.605 5.14 ;
      LAYER Metal4 ;
        RECT 0.86 0 1.06 7.56 ;
    END
  END SE1
  PIN RWL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.88 1.775 8.14 2.065 ;
        RECT 7.93 0.5 8.09 1.775 ;
        RECT 7.93 2.065 8.09 3.13 ;
      LAYER Metal2 ;
        RECT 7.91 1.455 8.11 2.18 ;
      LAYER Metal3 ;
        RECT 7.865 1.45 11.52 1.75 ;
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
        RECT 2.83 2.53 2.99 3.56 ;
        RECT 2.83 4 2.99 5.03 ;
        RECT 3.85 2.53 4.01 3.56 ;
        RECT 3.85 4 4.01 5.03 ;
        RECT 4.87 2.53 5.03 3.56 ;
        RECT 4.87 4 5.03 5.03 ;
        RECT 5.89 2.53 6.05 3.56 ;
        RECT 5.89 4 6.05 5.03 ;
        RECT 6.4 2.53 6.56 3.56 ;
        RECT 7.42 2.53 7.58 3.56 ;
        RECT 8.44 2.53 8.6 3.56 ;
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
        RECT 2.83 0.22 2.99 1.1 ;
        RECT 2.83 6.46 2.99 7.34 ;
        RECT 3.85 0.22 4.01 1.1 ;
        RECT 3.85 6.46 4.01 7.34 ;
        RECT 4.87 0.22 5.03 1.1 ;
        RECT 4.87 6.46 5.03 7.34 ;
        RECT 5.89 0.22 6.05 1.1 ;
        RECT 5.89 6.46 6.05 7.34 ;
        RECT 6.4 0.22 6.56 0.76 ;
        RECT 7.42 0.22 7.58 1.1 ;
        RECT 8.44 0.22 8.6 1.1 ;
      LAYER Metal2 ;
        RECT 10.94 5.815 11.14 7.705 ;
      LAYER Metal3 ;
        RECT 10.895 5.81 11.52 6.11 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.36 1.84 1.52 3.13 ;
      RECT 1.36 4.43 1.52 5.72 ;
      RECT 1.52 1.84 2.32 2 ;
      RECT 1.52 5.56 2.32 5.72 ;
      RECT 2.32 0.5 2.48 1.43 ;
      RECT 2.32 1.43 2.74 1.59 ;
      RECT 2.32 1.59 2.48 2 ;
      RECT 2.32 5.56 2.48 5.97 ;
      RECT 2.32 5.97 2.74 6.13 ;
      RECT 2.32 6.13 2.48 7.06 ;
      RECT 2.74 1.365 3.08 1.655 ;
      RECT 2.74 5.905 3.08 6.195 ;
      RECT 6.91 0.5 7.07 1.43 ;
      RECT 6.91 1.43 7.33 1.59 ;
      RECT 6.91 1.59 7.07 3.13 ;
      RECT 7.33 1.365 7.67 1.655 ;
    LAYER Via1 ;
      RECT 0.865 1.415 1.055 1.605 ;
      RECT 0.865 5.955 1.055 6.145 ;
      RECT 1.825 1.415 2.015 1.605 ;
      RECT 1.825 5.955 2.015 6.145 ;
      RECT 5.365 1.825 5.555 2.015 ;
      RECT 5.365 5.545 5.555 5.735 ;
      RECT 6.385 1.415 6.575 1.605 ;
      RECT 7.915 1.825 8.105 2.015 ;
      RECT 10.945 7.465 11.135 7.655 ;
    LAYER Via2 ;
      RECT 5.365 2.425 5.555 2.615 ;
      RECT 5.365 4.945 5.555 5.135 ;
      RECT 7.915 1.505 8.105 1.695 ;
      RECT 10.945 5.865 11.135 6.055 ;
    LAYER Via3 ;
      RECT 0.385 2.425 0.575 2.615 ;
      RECT 0.865 4.945 1.055 5.135 ;
  END
END gd_rowctl

END LIBRARY
