VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_colsel
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_colsel 0 0 ;
  SIZE 14.4 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN A0T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 5.905 1.13 6.195 ;
        RECT 10.39 5.905 10.73 6.195 ;
      LAYER Metal2 ;
        RECT 0.86 5.905 1.06 7.145 ;
        RECT 1.06 6.9 10.46 7.1 ;
        RECT 10.46 5.905 10.66 7.145 ;
    END
  END A0T
  PIN A0C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.63 5.905 4.97 6.195 ;
        RECT 6.55 5.905 6.89 6.195 ;
      LAYER Metal2 ;
        RECT 4.7 5.905 4.9 6.645 ;
        RECT 4.9 6.4 6.62 6.6 ;
        RECT 6.62 5.905 6.82 6.645 ;
    END
  END A0C
  PIN A1T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 5.905 2.09 6.195 ;
        RECT 3.67 5.905 4.01 6.195 ;
      LAYER Metal2 ;
        RECT 1.82 5.905 2.02 6.645 ;
        RECT 2.02 6.4 3.74 6.6 ;
        RECT 3.74 5.905 3.94 6.645 ;
    END
  END A1T
  PIN A1C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.51 5.905 7.85 6.195 ;
        RECT 9.43 5.905 9.77 6.195 ;
      LAYER Metal2 ;
        RECT 7.58 5.905 7.78 6.645 ;
        RECT 7.78 6.4 9.5 6.6 ;
        RECT 9.5 5.905 9.7 6.645 ;
    END
  END A1C
  PIN PCHB_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.38 5.905 11.72 6.195 ;
      LAYER Metal2 ;
        RECT 11.39 5.305 11.65 6.195 ;
    END
  END PCHB_N
  PIN SELB0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.87 0.5 2.03 1.84 ;
        RECT 1.87 1.84 2.84 2 ;
        RECT 1.87 2 2.03 3.13 ;
        RECT 2.84 1.775 3.1 2.065 ;
        RECT 2.89 0.5 3.05 1.775 ;
        RECT 2.89 2.065 3.05 3.13 ;
      LAYER Metal2 ;
        RECT 2.87 0.275 3.07 2.065 ;
      LAYER Metal3 ;
        RECT 2.825 0.32 14.4 0.52 ;
    END
  END SELB0
  PIN SELB1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.75 0.5 4.91 1.84 ;
        RECT 4.75 1.84 5.72 2 ;
        RECT 4.75 2 4.91 3.13 ;
        RECT 5.72 1.775 5.98 2.065 ;
        RECT 5.77 0.5 5.93 1.775 ;
        RECT 5.77 2.065 5.93 3.13 ;
      LAYER Metal2 ;
        RECT 5.75 0.695 5.95 2.065 ;
      LAYER Metal3 ;
        RECT 5.705 0.74 14.4 0.94 ;
    END
  END SELB1
  PIN SELB2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.51 0.5 10.67 1.84 ;
        RECT 10.51 1.84 11.48 2 ;
        RECT 10.51 2 10.67 3.13 ;
        RECT 11.48 1.775 11.74 2.065 ;
        RECT 11.53 0.5 11.69 1.775 ;
        RECT 11.53 2.065 11.69 3.13 ;
      LAYER Metal2 ;
        RECT 11.51 1.115 11.71 2.065 ;
      LAYER Metal3 ;
        RECT 11.465 1.16 14.4 1.36 ;
    END
  END SELB2
  PIN SELB3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.63 0.5 7.79 1.84 ;
        RECT 7.63 1.84 8.6 2 ;
        RECT 7.63 2 7.79 3.13 ;
        RECT 8.6 1.775 8.86 2.065 ;
        RECT 8.65 0.5 8.81 1.775 ;
        RECT 8.65 2.065 8.81 3.13 ;
      LAYER Metal2 ;
        RECT 8.63 1.535 8.83 2.26 ;
      LAYER Metal3 ;
        RECT 8.585 1.58 14.4 1.78 ;
    END
  END SELB3
  PIN PCHB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.98 4.43 12.14 5.56 ;
        RECT 11.98 5.56 13.97 5.72 ;
        RECT 11.98 5.72 12.14 7.06 ;
        RECT 13 4.43 13.16 5.56 ;
        RECT 13 5.72 13.16 7.06 ;
        RECT 13.97 5.495 14.23 5.785 ;
        RECT 14.02 4.43 14.18 5.495 ;
        RECT 14.02 5.785 14.18 7.06 ;
      LAYER Metal2 ;
        RECT 14 5.495 14.2 6.445 ;
      LAYER Metal3 ;
        RECT 13.675 6.2 14.4 6.4 ;
    END
  END PCHB
  PIN SE0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 3.26 0 3.46 7.56 ;
    END
  END SE0
  PIN SE1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 3.74 0 3.94 7.56 ;
    END
  END SE1
  PIN VG
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 4.22 0 4.42 7.56 ;
    END
  END VG
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.4 4 ;
        RECT 0.4 4 0.56 5.03 ;
        RECT 1.36 2.53 1.52 3.56 ;
        RECT 2.38 2.53 2.54 3.56 ;
        RECT 3.28 4 3.44 5.03 ;
        RECT 4.24 2.53 4.4 3.56 ;
        RECT 5.26 2.53 5.42 3.56 ;
        RECT 6.16 4 6.32 5.03 ;
        RECT 7.12 2.53 7.28 3.56 ;
        RECT 8.14 2.53 8.3 3.56 ;
        RECT 9.04 4 9.2 5.03 ;
        RECT 10 2.53 10.16 3.56 ;
        RECT 11.02 2.53 11.18 3.56 ;
        RECT 11.47 4 11.63 5.03 ;
        RECT 12.49 4 12.65 5.03 ;
        RECT 13.51 4 13.67 5.03 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
        RECT 0 7.34 14.4 7.78 ;
        RECT 0.4 6.46 0.56 7.34 ;
        RECT 1.36 0.22 1.52 1.1 ;
        RECT 2.32 6.46 2.48 7.34 ;
        RECT 2.38 0.22 2.54 1.1 ;
        RECT 3.28 6.46 3.44 7.34 ;
        RECT 4.24 0.22 4.4 1.1 ;
        RECT 5.2 6.46 5.36 7.34 ;
        RECT 5.26 0.22 5.42 1.1 ;
        RECT 6.16 6.46 6.32 7.34 ;
        RECT 7.12 0.22 7.28 1.1 ;
        RECT 8.08 6.46 8.24 7.34 ;
        RECT 8.14 0.22 8.3 1.1 ;
        RECT 9.04 6.46 9.2 7.34 ;
        RECT 10 0.22 10.16 1.1 ;
        RECT 10.96 6.46 11.12 7.34 ;
        RECT 11.02 0.22 11.18 1.1 ;
        RECT 11.47 6.46 11.63 7.34 ;
        RECT 12.49 6.46 12.65 7.34 ;
        RECT 13.51 6.46 13.67 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.27 1.365 1.61 1.655 ;
      RECT 1.31 5.495 1.57 5.56 ;
      RECT 1.31 5.56 1.57 5.785 ;
      RECT 1.36 5.785 1.52 7.06 ;
      RECT 1.57 5.56 2.48 5.72 ;
      RECT 2.32 4.43 2.48 5.56 ;
      RECT 4.15 1.365 4.49 1.655 ;
      RECT 4.19 5.495 4.45 5.56 ;
      RECT 4.19 5.56 4.45 5.785 ;
      RECT 4.24 5.785 4.4 7.06 ;
      RECT 4.45 5.56 5.36 5.72 ;
      RECT 5.2 4.43 5.36 5.56 ;
      RECT 7.03 1.365 7.37 1.655 ;
      RECT 7.07 5.495 7.33 5.56 ;
      RECT 7.07 5.56 7.33 5.785 ;
      RECT 7.12 5.785 7.28 7.06 ;
      RECT 7.33 5.56 8.24 5.72 ;
      RECT 8.08 4.43 8.24 5.56 ;
      RECT 9.91 1.365 10.25 1.655 ;
      RECT 9.95 5.495 10.21 5.56 ;
      RECT 9.95 5.56 10.21 5.785 ;
      RECT 10 5.785 10.16 7.06 ;
      RECT 10.21 5.56 11.12 5.72 ;
      RECT 10.96 4.43 11.12 5.56 ;
    LAYER Via1 ;
      RECT 0.865 5.955 1.055 6.145 ;
      RECT 1.345 1.415 1.535 1.605 ;
      RECT 1.345 5.545 1.535 5.735 ;
      RECT 1.825 5.955 2.015 6.145 ;
      RECT 2.875 1.825 3.065 2.015 ;
      RECT 3.745 5.955 3.935 6.145 ;
      RECT 4.225 1.415 4.415 1.605 ;
      RECT 4.225 5.545 4.415 5.735 ;
      RECT 4.705 5.955 4.895 6.145 ;
      RECT 5.755 1.825 5.945 2.015 ;
      RECT 6.625 5.955 6.815 6.145 ;
      RECT 7.105 1.415 7.295 1.605 ;
      RECT 7.105 5.545 7.295 5.735 ;
      RECT 7.585 5.955 7.775 6.145 ;
      RECT 8.635 1.825 8.825 2.015 ;
      RECT 9.505 5.955 9.695 6.145 ;
      RECT 9.985 1.415 10.175 1.605 ;
      RECT 9.985 5.545 10.175 5.735 ;
      RECT 10.465 5.955 10.655 6.145 ;
      RECT 11.455 5.955 11.645 6.145 ;
      RECT 11.515 1.825 11.705 2.015 ;
      RECT 14.005 5.545 14.195 5.735 ;
    LAYER Metal2 ;
      RECT 1.34 1.365 1.54 5.785 ;
      RECT 4.22 1.365 4.42 5.785 ;
      RECT 7.1 1.365 7.3 5.785 ;
      RECT 9.98 1.365 10.18 5.785 ;
    LAYER Via2 ;
      RECT 2.875 0.325 3.065 0.515 ;
      RECT 5.755 0.745 5.945 0.935 ;
      RECT 8.635 1.585 8.825 1.775 ;
      RECT 11.515 1.165 11.705 1.355 ;
      RECT 14.005 6.205 14.195 6.395 ;
  END
END gd_colsel

END LIBRARY
