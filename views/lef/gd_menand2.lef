VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_menand2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_menand2 0 0 ;
  SIZE 24.96 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.865 1.36 1.195 1.825 ;
      LAYER Metal2 ;
        RECT 0.93 1.535 1.13 3.645 ;
      LAYER Metal3 ;
        RECT 0.335 3.4 1.175 3.6 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.305 1.36 2.635 1.825 ;
      LAYER Metal2 ;
        RECT 2.37 1.535 2.57 4.145 ;
      LAYER Metal3 ;
        RECT 2.325 3.9 3.505 4.1 ;
    END
  END A1
  PIN DOT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.67 6.15 1.53 6.41 ;
        RECT 6.9 6.38 7.16 6.73 ;
        RECT 12.84 2.465 13.54 4.02 ;
        RECT 18.64 2.465 19.34 4.02 ;
      LAYER Metal2 ;
        RECT 0.82 6.15 1.38 6.41 ;
        RECT 1 3.9 1.2 6.15 ;
        RECT 1.2 3.9 1.75 4.1 ;
        RECT 1.55 2.805 1.75 3.9 ;
        RECT 6.93 2.8 7.13 6.7 ;
        RECT 12.265 2.465 14.115 4.02 ;
        RECT 18.065 2.465 19.915 4.02 ;
      LAYER Metal3 ;
        RECT 1.5 2.75 24.96 3.15 ;
    END
  END DOT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 12.265 4.26 14.115 4.5 ;
        RECT 18.065 4.26 19.915 4.5 ;
      LAYER Metal2 ;
        RECT 12.79 4.28 13.59 4.48 ;
        RECT 18.59 4.28 19.39 4.48 ;
      LAYER Metal3 ;
        RECT 12.79 4.28 13.59 4.48 ;
        RECT 18.59 4.28 19.39 4.48 ;
      LAYER Metal4 ;
        RECT 12.79 4.28 13.59 4.48 ;
        RECT 18.59 4.28 19.39 4.48 ;
      LAYER Metal5 ;
        RECT 0 4.07 24.96 4.69 ;
    END
  END VCC
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.78 6.43 2.08 6.77 ;
      LAYER Metal2 ;
        RECT 1.8 6.32 2.06 6.88 ;
      LAYER Metal3 ;
        RECT 1.8 6.32 2.06 6.88 ;
      LAYER Metal4 ;
        RECT 1.8 6.32 2.06 6.88 ;
      LAYER Metal5 ;
        RECT 0 6.4 24.96 6.8 ;
    END
  END VB
  PIN VCL
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 0.405 1.075 1.1 ;
        RECT 2.255 0.405 2.515 1.1 ;
        RECT 4.65 5.88 4.95 6.22 ;
      LAYER Metal2 ;
        RECT 0.795 0.45 5.1 0.65 ;
        RECT 4.52 5.92 5.08 6.18 ;
      LAYER Metal3 ;
        RECT 4.52 0.42 5.08 0.68 ;
        RECT 4.52 5.92 5.08 6.18 ;
      LAYER Metal4 ;
        RECT 4.7 0 4.9 7.56 ;
      LAYER Metal5 ;
        RECT 0 0.35 24.96 0.75 ;
    END
  END VCL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 0.865 2.17 1.025 3.56 ;
        RECT 2.305 2.17 2.465 3.56 ;
        RECT 24.26 3.56 24.96 4 ;
      LAYER Metal2 ;
        RECT 7.91 3.65 8.47 3.91 ;
        RECT 24.33 3.65 24.89 3.91 ;
      LAYER Metal3 ;
        RECT 7.91 3.65 8.47 3.91 ;
        RECT 24.33 3.65 24.89 3.91 ;
      LAYER Metal4 ;
        RECT 8.045 3.68 24.755 3.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.96 0.22 ;
        RECT 0 7.34 24.96 7.78 ;
        RECT 0.67 6.79 0.83 7.34 ;
        RECT 1.01 6.79 1.17 7.34 ;
        RECT 1.35 6.79 1.51 7.34 ;
        RECT 2.57 6.42 2.73 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.375 0.5 1.535 3.11 ;
      RECT 1.535 0.855 1.655 1.145 ;
      RECT 2.815 0.5 2.975 3.11 ;
      RECT 2.975 1.275 3.095 1.565 ;
      RECT 12.215 1.99 14.165 2.23 ;
      RECT 18.015 1.99 19.965 2.23 ;
    LAYER Via1 ;
      RECT 0.85 0.455 1.04 0.645 ;
      RECT 0.935 1.585 1.125 1.775 ;
      RECT 1.005 6.185 1.195 6.375 ;
      RECT 1.415 0.905 1.605 1.095 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 2.29 0.455 2.48 0.645 ;
      RECT 2.375 1.585 2.565 1.775 ;
      RECT 2.855 1.325 3.045 1.515 ;
      RECT 4.705 5.955 4.895 6.145 ;
      RECT 6.935 6.455 7.125 6.645 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 12.89 2.53 13.08 2.72 ;
      RECT 12.89 2.94 13.08 3.13 ;
      RECT 12.89 3.35 13.08 3.54 ;
      RECT 12.89 3.76 13.08 3.95 ;
      RECT 13.095 4.285 13.285 4.475 ;
      RECT 13.3 2.53 13.49 2.72 ;
      RECT 13.3 2.94 13.49 3.13 ;
      RECT 13.3 3.35 13.49 3.54 ;
      RECT 13.3 3.76 13.49 3.95 ;
      RECT 13.925 2.015 14.115 2.205 ;
      RECT 18.69 2.53 18.88 2.72 ;
      RECT 18.69 2.94 18.88 3.13 ;
      RECT 18.69 3.35 18.88 3.54 ;
      RECT 18.69 3.76 18.88 3.95 ;
      RECT 18.895 4.285 19.085 4.475 ;
      RECT 19.1 2.53 19.29 2.72 ;
      RECT 19.1 2.94 19.29 3.13 ;
      RECT 19.1 3.35 19.29 3.54 ;
      RECT 19.1 3.76 19.29 3.95 ;
      RECT 19.725 2.015 19.915 2.205 ;
      RECT 24.515 3.685 24.705 3.875 ;
    LAYER Metal2 ;
      RECT 1.365 0.87 1.925 1.13 ;
      RECT 2.805 1.29 3.365 1.55 ;
      RECT 13.875 2.01 14.325 2.21 ;
      RECT 14.325 0.855 14.525 2.255 ;
      RECT 19.675 2.01 20.125 2.21 ;
      RECT 20.125 1.275 20.325 2.255 ;
    LAYER Via2 ;
      RECT 0.935 3.405 1.125 3.595 ;
      RECT 1.415 0.905 1.605 1.095 ;
      RECT 1.555 2.855 1.745 3.045 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 2.375 3.905 2.565 4.095 ;
      RECT 2.855 1.325 3.045 1.515 ;
      RECT 4.705 0.455 4.895 0.645 ;
      RECT 4.705 5.955 4.895 6.145 ;
      RECT 6.935 2.855 7.125 3.045 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 13.095 2.855 13.285 3.045 ;
      RECT 13.095 4.285 13.285 4.475 ;
      RECT 14.33 0.905 14.52 1.095 ;
      RECT 18.895 2.855 19.085 3.045 ;
      RECT 18.895 4.285 19.085 4.475 ;
      RECT 20.13 1.325 20.32 1.515 ;
      RECT 24.515 3.685 24.705 3.875 ;
    LAYER Metal3 ;
      RECT 1.365 0.9 14.57 1.1 ;
      RECT 2.805 1.32 20.37 1.52 ;
    LAYER Via3 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 4.705 0.455 4.895 0.645 ;
      RECT 4.705 5.955 4.895 6.145 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 13.095 4.285 13.285 4.475 ;
      RECT 18.895 4.285 19.085 4.475 ;
      RECT 24.515 3.685 24.705 3.875 ;
    LAYER Via4 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 4.705 0.455 4.895 0.645 ;
      RECT 13.095 4.285 13.285 4.475 ;
      RECT 18.895 4.285 19.085 4.475 ;
  END
END gd_menand2

END LIBRARY
