VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_areg
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_areg 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.55 6.36 2.735 6.52 ;
        RECT 2.735 6.335 3.025 6.545 ;
      LAYER Metal2 ;
        RECT 2.75 6.16 3.01 6.72 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 4.92 4.34 5.08 ;
        RECT 2.775 4.855 2.985 4.92 ;
        RECT 2.775 5.08 2.985 5.185 ;
      LAYER Metal2 ;
        RECT 2.75 4.72 3.01 5.28 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.185 0.655 1.395 0.945 ;
        RECT 1.185 2.405 1.395 2.695 ;
        RECT 1.21 0.5 1.37 0.655 ;
        RECT 1.21 0.945 1.37 1.1 ;
        RECT 1.21 2.08 1.37 2.405 ;
        RECT 1.21 2.695 1.37 3.02 ;
        RECT 2.205 0.655 2.415 0.945 ;
        RECT 2.205 2.405 2.415 2.695 ;
        RECT 2.23 0.5 2.39 0.655 ;
        RECT 2.23 0.945 2.39 1.1 ;
        RECT 2.23 2.08 2.39 2.405 ;
        RECT 2.23 2.695 2.39 3.02 ;
        RECT 3.225 0.655 3.435 0.945 ;
        RECT 3.225 2.405 3.435 2.695 ;
        RECT 3.25 0.5 3.41 0.655 ;
        RECT 3.25 0.945 3.41 1.1 ;
        RECT 3.25 2.08 3.41 2.405 ;
        RECT 3.25 2.695 3.41 3.02 ;
      LAYER Metal2 ;
        RECT 1.145 0.7 1.19 0.9 ;
        RECT 1.19 0.655 1.39 2.695 ;
        RECT 1.39 0.7 2.21 0.9 ;
        RECT 2.21 0.655 2.41 2.695 ;
        RECT 2.41 0.7 2.75 0.9 ;
        RECT 2.75 0.52 3.01 1.08 ;
        RECT 3.01 0.7 3.23 0.9 ;
        RECT 3.23 0.655 3.43 2.695 ;
        RECT 3.43 0.7 3.475 0.9 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.245 0.655 4.455 0.945 ;
        RECT 4.245 2.405 4.455 2.695 ;
        RECT 4.27 0.5 4.43 0.655 ;
        RECT 4.27 0.945 4.43 1.1 ;
        RECT 4.27 2.08 4.43 2.405 ;
        RECT 4.27 2.695 4.43 3.02 ;
        RECT 5.265 0.655 5.475 0.945 ;
        RECT 5.265 2.405 5.475 2.695 ;
        RECT 5.29 0.5 5.45 0.655 ;
        RECT 5.29 0.945 5.45 1.1 ;
        RECT 5.29 2.08 5.45 2.405 ;
        RECT 5.29 2.695 5.45 3.02 ;
        RECT 6.285 0.655 6.495 0.945 ;
        RECT 6.285 2.405 6.495 2.695 ;
        RECT 6.31 0.5 6.47 0.655 ;
        RECT 6.31 0.945 6.47 1.1 ;
        RECT 6.31 2.08 6.47 2.405 ;
        RECT 6.31 2.695 6.47 3.02 ;
      LAYER Metal2 ;
        RECT 4.205 0.7 4.67 0.9 ;
        RECT 4.25 0.655 4.45 0.7 ;
        RECT 4.25 0.9 4.45 2.695 ;
        RECT 4.67 0.52 4.93 1.08 ;
        RECT 4.93 0.7 5.27 0.9 ;
        RECT 5.27 0.655 5.47 2.695 ;
        RECT 5.47 0.7 6.29 0.9 ;
        RECT 6.29 0.655 6.49 2.695 ;
        RECT 6.49 0.7 6.535 0.9 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.7 2.42 0.86 3.56 ;
        RECT 0.925 4 1.085 4.65 ;
        RECT 1.72 2.08 1.88 3.56 ;
        RECT 2.74 2.08 2.9 3.56 ;
        RECT 2.855 4 3.015 4.65 ;
        RECT 3.76 2.08 3.92 3.56 ;
        RECT 3.875 4 4.035 4.65 ;
        RECT 4.78 2.08 4.94 3.56 ;
        RECT 5.8 2.08 5.96 3.56 ;
        RECT 6.315 4 6.475 4.65 ;
        RECT 6.82 2.42 6.98 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0 7.34 7.68 7.78 ;
        RECT 0.7 0.22 0.86 1.1 ;
        RECT 0.925 6.77 1.085 7.34 ;
        RECT 1.72 0.22 1.88 1.1 ;
        RECT 2.74 0.22 2.9 1.1 ;
        RECT 2.855 6.77 3.015 7.34 ;
        RECT 3.76 0.22 3.92 1.1 ;
        RECT 3.875 6.77 4.035 7.34 ;
        RECT 4.78 0.22 4.94 1.1 ;
        RECT 5.8 0.22 5.96 1.1 ;
        RECT 6.315 6.77 6.475 7.34 ;
        RECT 6.82 0.22 6.98 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 1.335 0.415 1.545 ;
      RECT 0.14 4.37 0.44 4.67 ;
      RECT 0.14 6.75 0.44 7.05 ;
      RECT 0.145 6.335 0.435 6.545 ;
      RECT 0.16 4.92 1.79 5.08 ;
      RECT 0.165 0.655 0.375 0.945 ;
      RECT 0.165 2.405 0.375 2.695 ;
      RECT 0.185 4.855 0.395 4.92 ;
      RECT 0.185 5.08 0.395 5.145 ;
      RECT 0.19 0.5 0.35 0.655 ;
      RECT 0.19 0.945 0.35 1.1 ;
      RECT 0.19 2.695 0.35 3.02 ;
      RECT 0.38 1.735 0.925 1.945 ;
      RECT 0.415 1.36 1.93 1.52 ;
      RECT 0.435 6.36 1.39 6.52 ;
      RECT 0.605 5.855 0.895 6.065 ;
      RECT 0.67 5.68 0.83 5.855 ;
      RECT 0.67 6.065 0.83 6.16 ;
      RECT 1.13 5.88 4.36 6.04 ;
      RECT 1.53 5.4 3.34 5.56 ;
      RECT 1.765 4.37 2.065 4.67 ;
      RECT 1.765 6.75 2.065 7.05 ;
      RECT 2.275 4.37 2.575 4.67 ;
      RECT 2.275 6.75 2.575 7.05 ;
      RECT 3.295 4.37 3.595 4.67 ;
      RECT 3.295 6.75 3.595 7.05 ;
      RECT 3.3 6.335 3.59 6.36 ;
      RECT 3.3 6.36 3.59 6.545 ;
      RECT 3.34 5.335 3.55 5.625 ;
      RECT 3.55 5.4 3.575 5.56 ;
      RECT 3.59 6.36 5.105 6.52 ;
      RECT 4.315 4.37 4.615 4.67 ;
      RECT 4.315 6.75 4.615 7.05 ;
      RECT 4.335 5.4 5.87 5.56 ;
      RECT 4.36 5.335 4.57 5.4 ;
      RECT 4.36 5.56 4.57 5.625 ;
      RECT 4.36 5.815 4.57 6.105 ;
      RECT 4.57 5.88 4.595 6.04 ;
      RECT 4.825 4.37 5.125 4.67 ;
      RECT 4.825 6.75 5.125 7.05 ;
      RECT 4.845 5.88 6.27 6.04 ;
      RECT 4.895 6.04 5.055 6.36 ;
      RECT 5.335 4.37 5.635 4.67 ;
      RECT 5.335 6.75 5.635 7.05 ;
      RECT 5.61 4.92 7.005 5.08 ;
      RECT 5.75 1.36 7.265 1.52 ;
      RECT 6.01 6.36 6.965 6.52 ;
      RECT 6.505 5.855 6.795 6.065 ;
      RECT 6.57 5.68 6.73 5.855 ;
      RECT 6.57 6.065 6.73 6.16 ;
      RECT 6.755 1.735 7.3 1.945 ;
      RECT 6.96 4.37 7.26 4.67 ;
      RECT 6.96 6.75 7.26 7.05 ;
      RECT 6.965 6.335 7.255 6.545 ;
      RECT 7.005 4.855 7.215 5.145 ;
      RECT 7.215 4.92 7.24 5.08 ;
      RECT 7.265 1.335 7.555 1.545 ;
      RECT 7.305 0.655 7.515 0.945 ;
      RECT 7.305 2.405 7.515 2.695 ;
      RECT 7.33 0.5 7.49 0.655 ;
      RECT 7.33 0.945 7.49 1.1 ;
      RECT 7.33 2.695 7.49 3.02 ;
    LAYER Via1 ;
      RECT 0.175 0.705 0.365 0.895 ;
      RECT 0.175 1.345 0.365 1.535 ;
      RECT 0.175 2.455 0.365 2.645 ;
      RECT 0.195 4.425 0.385 4.615 ;
      RECT 0.195 4.905 0.385 5.095 ;
      RECT 0.195 6.345 0.385 6.535 ;
      RECT 0.195 6.805 0.385 6.995 ;
      RECT 0.655 5.865 0.845 6.055 ;
      RECT 0.685 1.745 0.875 1.935 ;
      RECT 1.195 0.705 1.385 0.895 ;
      RECT 1.195 2.455 1.385 2.645 ;
      RECT 1.82 4.425 2.01 4.615 ;
      RECT 1.82 6.805 2.01 6.995 ;
      RECT 2.215 0.705 2.405 0.895 ;
      RECT 2.215 2.455 2.405 2.645 ;
      RECT 2.33 4.425 2.52 4.615 ;
      RECT 2.33 6.805 2.52 6.995 ;
      RECT 2.785 4.905 2.975 5.095 ;
      RECT 2.785 6.345 2.975 6.535 ;
      RECT 3.235 0.705 3.425 0.895 ;
      RECT 3.235 2.455 3.425 2.645 ;
      RECT 3.35 4.425 3.54 4.615 ;
      RECT 3.35 5.385 3.54 5.575 ;
      RECT 3.35 6.345 3.54 6.535 ;
      RECT 3.35 6.805 3.54 6.995 ;
      RECT 4.255 0.705 4.445 0.895 ;
      RECT 4.255 2.455 4.445 2.645 ;
      RECT 4.37 4.425 4.56 4.615 ;
      RECT 4.37 5.385 4.56 5.575 ;
      RECT 4.37 5.865 4.56 6.055 ;
      RECT 4.37 6.805 4.56 6.995 ;
      RECT 4.88 4.425 5.07 4.615 ;
      RECT 4.88 6.805 5.07 6.995 ;
      RECT 5.275 0.705 5.465 0.895 ;
      RECT 5.275 2.455 5.465 2.645 ;
      RECT 5.39 4.425 5.58 4.615 ;
      RECT 5.39 6.805 5.58 6.995 ;
      RECT 6.295 0.705 6.485 0.895 ;
      RECT 6.295 2.455 6.485 2.645 ;
      RECT 6.555 5.865 6.745 6.055 ;
      RECT 6.805 1.745 6.995 1.935 ;
      RECT 7.015 4.425 7.205 4.615 ;
      RECT 7.015 4.905 7.205 5.095 ;
      RECT 7.015 6.345 7.205 6.535 ;
      RECT 7.015 6.805 7.205 6.995 ;
      RECT 7.315 0.705 7.505 0.895 ;
      RECT 7.315 1.345 7.505 1.535 ;
      RECT 7.315 2.455 7.505 2.645 ;
    LAYER Metal2 ;
      RECT 0.17 0.655 0.37 2.695 ;
      RECT 0.19 3.72 0.39 7.045 ;
      RECT 0.39 3.72 4.875 3.92 ;
      RECT 0.605 5.86 2.06 6.06 ;
      RECT 0.68 1.695 0.88 3.4 ;
      RECT 0.88 3.2 5.385 3.4 ;
      RECT 1.815 4.375 2.015 5.86 ;
      RECT 1.815 6.06 2.015 7.045 ;
      RECT 2.325 4.375 2.525 7.045 ;
      RECT 3.345 4.375 3.545 7.045 ;
      RECT 4.365 4.375 4.565 7.045 ;
      RECT 4.875 3.72 5.075 7.045 ;
      RECT 5.34 5.86 5.385 6.06 ;
      RECT 5.385 3.2 5.585 7.045 ;
      RECT 5.585 5.86 6.795 6.06 ;
      RECT 6.8 1.695 7 3.2 ;
      RECT 6.8 3.2 7.21 3.4 ;
      RECT 7.01 3.4 7.21 7.045 ;
      RECT 7.31 0.655 7.51 2.695 ;
  END
END gd_areg

END LIBRARY
